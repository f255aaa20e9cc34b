# 14 um, the tap distance of templates/b.toml, keeps every diffusion under the kit's 15 um
# latch-up distance in Magic's full rules
tapcell \
  -distance 14 \
  -tapcell_master georelax_b__tap_1
