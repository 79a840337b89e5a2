#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

TOKEN = re.compile(r'"[^"]*"|#[^\n]*|;|[^\s;"#]+')
NAMED_BLOCKS = {"SITE", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE"}
KEYWORD_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"}


class LefError(Exception):
    pass


class Tokens:
    def __init__(self, text):
        self.items = [token for token in TOKEN.findall(text) if not token.startswith("#")]
        self.position = 0

    def next(self, what):
        if self.position >= len(self.items):
            raise LefError(f"file ends inside {what}")
        token = self.items[self.position]
        self.position += 1
        return token

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def statement(self, what):
        while self.next(what) != ";":
            pass

    def until_end(self, name, what):
        while True:
            token = self.next(what)
            if token == "END" and self.peek() == name:
                self.position += 1
                return

    def bare_block(self, what):
        # PORT and OBS end with a bare END and hold only statements
        while True:
            token = self.next(what)
            if token == "END":
                return
            if token == ";":
                continue
            self.statement(what)


def read_pin(tokens, macro):
    name = tokens.next(f"macro {macro}")
    if name in (";", "END"):
        raise LefError(f"PIN without a name in macro {macro}")
    what = f"pin {name} of macro {macro}"
    ports = 0
    while True:
        token = tokens.next(what)
        if token == "PORT":
            tokens.bare_block(what)
            ports += 1
        elif token == "END":
            closing = tokens.next(what)
            if closing != name:
                raise LefError(f"{what} is closed by END {closing}")
            break
        elif token != ";":
            tokens.statement(what)
    if ports == 0:
        raise LefError(f"{what} has no PORT")
    return name


def read_macro(tokens):
    name = tokens.next("MACRO")
    what = f"macro {name}"
    pins = []
    while True:
        token = tokens.next(what)
        if token == "PIN":
            # a pin may be written once for each of its shapes
            pin = read_pin(tokens, name)
            if pin not in pins:
                pins.append(pin)
        elif token == "OBS":
            tokens.bare_block(what)
        elif token == "END":
            closing = tokens.next(what)
            if closing != name:
                raise LefError(f"{what} is closed by END {closing}")
            return name, pins
        elif token != ";":
            tokens.statement(what)


def macros(text):
    tokens = Tokens(text)
    found = {}
    while True:
        token = tokens.peek()
        if token is None:
            raise LefError("no END LIBRARY")
        tokens.position += 1
        if token == "MACRO":
            name, pins = read_macro(tokens)
            if name in found:
                raise LefError(f"macro {name} appears twice")
            found[name] = pins
        elif token == "END":
            if tokens.next("END LIBRARY") != "LIBRARY":
                raise LefError("END outside a block")
            return found
        elif token in NAMED_BLOCKS:
            name = tokens.next(token)
            tokens.until_end(name, f"{token} {name}")
        elif token in KEYWORD_BLOCKS:
            tokens.until_end(token, token)
        elif token != ";":
            tokens.statement(token)


def pins(path, macro):
    found = macros(Path(path).read_text())
    if macro not in found:
        raise LefError(f"no macro {macro} in {path}")
    if not found[macro]:
        raise LefError(f"macro {macro} in {path} has no pins")
    return found[macro]


def outline(path, macro):
    """Width and height (um) of one macro, from its SIZE statement."""
    text = Path(path).read_text()
    found = macros(text)
    if macro not in found:
        raise LefError(f"no macro {macro} in {path}")
    block = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$", text, re.M | re.S)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1), re.M) if block else None
    if not size:
        raise LefError(f"macro {macro} in {path} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise LefError(f"macro {macro} in {path} has a SIZE that is not two numbers") from None
    if not (width > 0 and height > 0):
        raise LefError(f"macro {macro} in {path} has an empty SIZE")
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description="List the pin names of one macro of a LEF file.")
    parser.add_argument("lef")
    parser.add_argument("macro")
    options = parser.parse_args(argv)
    try:
        names = pins(options.lef, options.macro)
    except (OSError, UnicodeDecodeError, LefError) as error:
        print(f"lef_pins: {error}", file=sys.stderr)
        return 1
    print("\n".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
