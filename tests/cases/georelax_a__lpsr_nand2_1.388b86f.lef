# LEF of georelax_a__lpsr_nand2_1 at commit 388b86f, kept as the case that OpenROAD pin access refuses (DRT-0073 on A)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO georelax_a__lpsr_nand2_1
  CLASS CORE ;
  FOREIGN georelax_a__lpsr_nand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.105 0.995 2.275 1.325 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.785 0.995 2.955 1.325 ;
    END
  END B
  PIN SLP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.655 0.425 0.825 1.325 ;
        RECT 3.465 0.425 3.635 1.325 ;
    END
  END SLP
  PIN SLPB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.335 0.995 1.505 2.295 ;
        RECT 4.145 0.995 4.315 2.295 ;
    END
  END SLPB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.250 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.105 2.615 2.315 ;
        RECT 3.125 0.375 3.295 1.275 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.315 0.000 0.485 2.315 ;
        RECT 0.995 1.105 1.165 2.315 ;
        RECT 1.765 1.645 1.935 2.315 ;
        RECT 3.125 1.645 3.295 2.315 ;
        RECT 3.805 0.270 3.975 2.720 ;
        RECT 0.995 0.000 1.165 0.685 ;
        RECT 1.765 0.375 1.935 1.275 ;
        RECT 3.805 0.270 3.975 2.720 ;
        RECT 4.575 0.270 4.745 1.955 ;
        RECT 0.000 -0.085 5.060 0.085 ;
        RECT 0.000 2.635 5.060 2.805 ;
      LAYER met1 ;
        RECT 0.935 1.075 1.225 1.305 ;
        RECT 1.705 1.075 1.995 1.305 ;
        RECT 0.935 1.120 1.995 1.260 ;
        RECT 2.385 1.075 2.675 1.305 ;
        RECT 3.065 1.075 3.355 1.305 ;
        RECT 2.385 1.120 3.355 1.260 ;
        RECT 1.705 1.755 1.995 1.985 ;
        RECT 3.065 1.755 3.355 1.985 ;
        RECT 4.515 1.755 4.805 1.985 ;
        RECT 1.705 1.800 4.805 1.940 ;
        RECT 0.595 0.395 0.885 0.625 ;
        RECT 3.405 0.395 3.695 0.625 ;
        RECT 0.595 0.440 3.695 0.580 ;
        RECT 1.275 2.095 1.565 2.325 ;
        RECT 4.085 2.095 4.375 2.325 ;
        RECT 1.275 2.140 4.375 2.280 ;
  END
END georelax_a__lpsr_nand2_1
END LIBRARY
