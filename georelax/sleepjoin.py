import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from georelax.characterise import CharacteriseError, describe

FUNCTIONS = Path(__file__).resolve().parent.parent / "cells" / "functions.toml"
SLEEP_PINS = ("SLP", "SLPB")
DECLARATIONS = {"input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1"}
DIRECTIONS = {"input", "output", "inout"}
LIBRARY_PREFIX = "georelax_"


class JoinError(Exception):
    pass


@dataclass
class Token:
    text: str
    start: int
    end: int
    line: int


@dataclass
class Instance:
    cell: str
    name: str
    line: int
    close: int
    last: int = None
    positional: bool = False
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    line: int
    ansi: bool = False
    ports: list = field(default_factory=list)
    ports_close: int = None
    header_end: int = 0
    directions: dict = field(default_factory=dict)
    nets: set = field(default_factory=set)
    instances: list = field(default_factory=list)


TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<number>[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9][0-9_]*(?:\.[0-9]+)?)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<mark>[()\[\]{}.,;:#=?+\-*/!~&|^<>@])
""", re.S | re.X)


def tokens(text, where):
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise JoinError(f"{where}:{line}: cannot read {text[position:position + 20]!r}")
        if match.lastgroup not in ("space", "comment"):
            found.append(Token(match.group(), match.start(), match.end(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


def identifier(token):
    return token.text[1:] if token.text.startswith("\\") else token.text


class Reader:
    def __init__(self, text, where):
        self.where = where
        self.items = tokens(text, where)
        self.index = 0

    def peek(self, offset=0):
        index = self.index + offset
        return self.items[index] if index < len(self.items) else None

    def fail(self, message, token=None):
        token = token or self.peek()
        line = token.line if token else (self.items[-1].line if self.items else 1)
        raise JoinError(f"{self.where}:{line}: {message}")

    def take(self, text=None):
        token = self.peek()
        if token is None:
            self.fail(f"the netlist ends where {text or 'more'} is expected")
        if text is not None and token.text != text:
            self.fail(f"{token.text!r} where {text!r} is expected", token)
        self.index += 1
        return token

    def name(self):
        token = self.take()
        if not re.match(r"[A-Za-z_\\]", token.text):
            self.fail(f"{token.text!r} where a name is expected", token)
        return token

    def balanced(self, opening, closing):
        """Tokens up to the bracket that closes the one just taken; returns the closing token."""
        depth = 1
        while True:
            token = self.take()
            if token.text == opening:
                depth += 1
            elif token.text == closing:
                depth -= 1
                if depth == 0:
                    return token

    def statement_end(self):
        depth = 0
        while True:
            token = self.take()
            if token.text in "([{":
                depth += 1
            elif token.text in ")]}":
                depth -= 1
            elif token.text == ";" and depth == 0:
                return token

    def module(self):
        start = self.take("module")
        module = Module(self.name().text, start.line)
        if self.peek() and self.peek().text == "#":
            self.take("#")
            self.take("(")
            self.balanced("(", ")")
        if self.peek() and self.peek().text == "(":
            self.take("(")
            self.header_ports(module)
        module.header_end = self.take(";").end
        while True:
            token = self.peek()
            if token is None:
                self.fail(f"module {module.name} has no endmodule")
            if token.text == "endmodule":
                self.take()
                return module
            self.item(module)

    def header_ports(self, module):
        direction = None
        while True:
            token = self.take()
            if token.text == ")":
                module.ports_close = token.start
                return
            if token.text in DIRECTIONS:
                module.ansi = True
                direction = token.text
            elif token.text == "[":
                self.balanced("[", "]")
            elif token.text in ("wire", "reg", "signed", ","):
                continue
            elif re.match(r"[A-Za-z_\\]", token.text):
                module.ports.append(identifier(token))
                module.nets.add(identifier(token))
                if direction:
                    module.directions[identifier(token)] = direction
            else:
                self.fail(f"{token.text!r} in the port list of {module.name}", token)

    def item(self, module):
        token = self.peek()
        if token.text in DECLARATIONS:
            self.declaration(module)
        elif token.text == "assign":
            self.statement_end()
        elif re.match(r"[A-Za-z_\\]", token.text) and token.text not in ("module", "endmodule"):
            self.instance(module)
        else:
            self.fail(f"cannot read the statement that starts with {token.text!r}", token)

    def declaration(self, module):
        kind = self.take().text
        expect_name = True
        while True:
            token = self.take()
            if token.text == ";":
                return
            if token.text == "[":
                self.balanced("[", "]")
            elif token.text == "=":
                self.skip_expression()
            elif token.text == ",":
                expect_name = True
            elif token.text in ("wire", "reg", "signed"):
                continue
            elif expect_name and re.match(r"[A-Za-z_\\]", token.text):
                name = identifier(token)
                module.nets.add(name)
                if kind in DIRECTIONS:
                    module.directions[name] = kind
                expect_name = False
            else:
                self.fail(f"{token.text!r} in a {kind} declaration", token)

    def skip_expression(self):
        depth = 0
        while True:
            token = self.peek()
            if token is None:
                self.fail("the netlist ends inside an expression")
            if depth == 0 and token.text in (",", ";", ")"):
                return
            if token.text in "([{":
                depth += 1
            elif token.text in ")]}":
                depth -= 1
            self.take()

    def instance(self, module):
        cell = self.name()
        if self.peek() and self.peek().text == "#":
            self.take("#")
            self.take("(")
            self.balanced("(", ")")
        name = self.name()
        if self.peek() and self.peek().text == "[":
            self.take("[")
            self.balanced("[", "]")
        instance = Instance(identifier(cell), identifier(name), name.line, 0)
        self.take("(")
        while True:
            token = self.peek()
            if token is None:
                self.fail(f"instance {instance.name} is not closed")
            if token.text == ")":
                instance.close = self.take().start
                break
            if token.text == ",":
                self.take()
                continue
            if token.text == ".":
                self.take(".")
                pin = identifier(self.name())
                opening = self.take("(")
                closing = self.balanced("(", ")")
                instance.pins[pin] = (opening.end, closing.start)
                instance.last = closing.end
            else:
                instance.positional = True
                self.skip_expression()
        self.take(";")
        module.instances.append(instance)


def read(text, where="netlist"):
    reader = Reader(text, where)
    modules = []
    while reader.peek() is not None:
        if reader.peek().text != "module":
            reader.fail(f"{reader.peek().text!r} outside a module")
        modules.append(reader.module())
    if not modules:
        raise JoinError(f"{where}: no module")
    return modules


def sleep_cells(names, functions):
    """The cells among names that have SLP and SLPB."""
    table = tomllib.loads(Path(functions).read_text())
    found = set()
    for name in names:
        if not name.startswith(LIBRARY_PREFIX):
            continue
        try:
            description = describe(name, table)
        except CharacteriseError as error:
            raise JoinError(f"cell {name}: {error}")
        if description.sleep:
            found.add(name)
    return found


def top_module(modules, top):
    if top:
        found = [module for module in modules if module.name == top]
        if not found:
            raise JoinError(f"no module {top}")
        return found[0]
    used = {instance.cell for module in modules for instance in module.instances}
    tops = [module for module in modules if module.name not in used]
    if len(tops) != 1:
        raise JoinError(f"{len(tops)} top modules ({', '.join(m.name for m in tops)}); name one with --top")
    return tops[0]


def join(text, where="netlist", top=None, nets=SLEEP_PINS, functions=FUNCTIONS):
    """The netlist with SLP and SLPB of every sleep instance on the top module's sleep ports,
    and the number of instances joined."""
    modules = read(text, where)
    module = top_module(modules, top)
    sleepy = sleep_cells({i.cell for m in modules for i in m.instances}, functions)
    edits = []

    for other in modules:
        for instance in other.instances:
            if instance.cell in sleepy and other is not module:
                raise JoinError(f"{where}:{instance.line}: instance {instance.name} of {instance.cell} "
                                f"is in module {other.name}, not in the top module {module.name}; "
                                f"flatten the netlist first")

    joined = 0
    for instance in module.instances:
        if instance.cell not in sleepy:
            continue
        if instance.positional:
            raise JoinError(f"{where}:{instance.line}: instance {instance.name} of {instance.cell} "
                            f"is connected by position, so its sleep pins cannot be found")
        additions = []
        for pin, net in zip(SLEEP_PINS, nets):
            if pin not in instance.pins:
                additions.append(f".{pin}({net})")
                continue
            start, end = instance.pins[pin]
            present = text[start:end].strip()
            if present == "":
                edits.append((start, end, net))
            elif present.lstrip("\\").strip() != net:
                raise JoinError(f"{where}:{instance.line}: instance {instance.name} has {pin} on "
                                f"{present}, not on {net}")
        if additions and instance.pins:
            edits.append((instance.last, instance.last, ",\n    " + ",\n    ".join(additions)))
        elif additions:
            edits.append((instance.close, instance.close, ", ".join(additions)))
        joined += 1

    missing = []
    for net in nets:
        if net in module.ports:
            if module.directions.get(net) != "input":
                raise JoinError(f"{where}:{module.line}: port {net} of {module.name} is not an input")
        elif net in module.nets:
            raise JoinError(f"{where}:{module.line}: {module.name} has a net {net} that is not a port")
        else:
            missing.append(net)
    if missing and module.ports_close is None:
        raise JoinError(f"{where}:{module.line}: module {module.name} has no port list")
    if missing:
        if module.ansi:
            listed = ", ".join(f"input {net}" for net in missing)
        else:
            listed = ", ".join(missing)
            declared = "".join(f"\n  input {net};" for net in missing)
            edits.append((module.header_end, module.header_end, declared))
        edits.append((module.ports_close, module.ports_close, (", " if module.ports else "") + listed))

    for start, end, replacement in sorted(edits, reverse=True):
        text = text[:start] + replacement + text[end:]
    return text, joined


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m georelax.sleepjoin")
    parser.add_argument("netlist", help="a mapped, flat Verilog netlist")
    parser.add_argument("--out", required=True)
    parser.add_argument("--top")
    parser.add_argument("--slp", default="SLP", help="sleep net of the top module")
    parser.add_argument("--slpb", default="SLPB", help="inverted sleep net of the top module")
    parser.add_argument("--functions", default=str(FUNCTIONS))
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        joined_text, joined = join(text, args.netlist, args.top, (args.slp, args.slpb), args.functions)
        Path(args.out).write_text(joined_text)
    except (JoinError, OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        print(f"sleepjoin: error: {error}", file=sys.stderr)
        return 1
    print(f"sleepjoin: {joined} instances joined to {args.slp} and {args.slpb} in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
