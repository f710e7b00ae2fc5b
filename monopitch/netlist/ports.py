"""Port order of the views."""

import re
from pathlib import Path

from monopitch.netlist import cdl

POWER_GUARD = "USE_POWER_PINS"
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


class PortError(ValueError):
    pass


def text_of(path, view):
    path = Path(path)
    if not path.is_file():
        raise PortError(f"{path}: no such {view}")
    return path.read_text()


def lef_pins(path, macro=None):
    """PIN names of one LEF macro, in the order they are written."""
    macro = macro or Path(path).stem
    pins, inside, pin = [], False, None
    for number, raw in enumerate(text_of(path, "LEF").splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        keyword = words[0].upper()
        if not inside:
            if keyword == "MACRO" and len(words) > 1 and words[1] == macro:
                inside = True
            continue
        if keyword == "PIN":
            if len(words) < 2:
                raise PortError(f"{path}:{number}: PIN without a name")
            if pin is not None:
                raise PortError(f"{path}:{number}: PIN {words[1]} starts before PIN {pin} has its END")
            pin = words[1]
            pins.append(pin)
        elif keyword == "END" and len(words) > 1:
            if words[1] == pin:
                pin = None
            elif words[1] == macro:
                if pin is not None:
                    raise PortError(f"{path}:{number}: macro {macro} ends inside PIN {pin}")
                return pins
        elif keyword == "MACRO":
            raise PortError(f"{path}:{number}: MACRO {macro} has no END before the next MACRO")
    if not inside:
        raise PortError(f"{path}: no MACRO {macro}")
    raise PortError(f"{path}: MACRO {macro} has no END {macro}")


def closing(text, start):
    """Index of the parenthesis that closes the one at start."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                return index
    return -1


def port_list(text, source):
    """Port names of an ANSI or plain Verilog port list, keeping the power pins."""
    kept = []
    guards = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("`"):
            directive = words[0]
            if directive == "`ifdef" and words[1:2] == [POWER_GUARD]:
                guards.append(POWER_GUARD)
            elif directive == "`endif" and guards:
                guards.pop()
            else:
                raise PortError(f"{source}: {line.strip()} in the port list; only `ifdef {POWER_GUARD} is read")
            continue
        kept.append(line)
    if guards:
        raise PortError(f"{source}: `ifdef {POWER_GUARD} in the port list has no `endif")

    # strip vector ranges, then take the last name of each entry
    body = re.sub(r"\[[^\]]*\]", " ", " ".join(kept))
    if not body.strip():
        return []
    names = []
    for entry in body.split(","):
        found = IDENTIFIER.findall(entry)
        if not found:
            raise PortError(f"{source}: empty entry in the port list")
        names.append(found[-1])
    return names


def verilog_ports(path, module=None):
    """Port names of one Verilog module, in the order of its header."""
    module = module or Path(path).stem
    text = text_of(path, "Verilog model")

    # drop comments, keeping line breaks for the directives
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group().count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)

    header = re.search(rf"\bmodule\s+{re.escape(module)}\b", text)
    if header is None:
        raise PortError(f"{path}: no module {module}")
    position = header.end()
    rest = text[position:].lstrip()
    position = len(text) - len(rest)
    if rest.startswith("#"):
        start = text.find("(", position)
        end = closing(text, start) if start >= 0 else -1
        if end < 0:
            raise PortError(f"{path}: parameter list of module {module} is not closed")
        rest = text[end + 1:].lstrip()
        position = len(text) - len(rest)
    if rest.startswith(";"):
        return []
    if not rest.startswith("("):
        raise PortError(f"{path}: module {module} has no port list")
    end = closing(text, position)
    if end < 0 or not text[end + 1:].lstrip().startswith(";"):
        raise PortError(f"{path}: port list of module {module} is not closed by ');'")
    return port_list(text[position + 1:end], f"{path}: module {module}")


def order_differences(reference, order, view, reference_view="CDL"):
    """Each way in which one view's order departs from the reference order."""
    found = []
    for name in sorted({name for name in order if order.count(name) > 1}):
        found.append(f"{view} lists {name} {order.count(name)} times")
    missing = [name for name in reference if name not in order]
    extra = [name for name in order if name not in reference]
    if missing:
        found.append(f"{view} lacks {' '.join(missing)} of the {reference_view}")
    if extra:
        found.append(f"{view} has {' '.join(extra)}, which the {reference_view} lacks")
    if found:
        return found

    # same names, so compare position by position
    for index, (wanted, name) in enumerate(zip(reference, order), start=1):
        if wanted != name:
            found.append(f"{view} has {name} at position {index}, where the {reference_view} has {wanted}")
    return found


def compare(schematic, abstract=None, model=None, name=None):
    """Differences of the LEF PIN order and the Verilog port order from the CDL .subckt order.

    A view that is not given is left out.
    """
    name = name or Path(schematic).stem
    reference = cdl.port_order(schematic, name)
    found = []
    if abstract is not None:
        found += [f"{name}: {text}" for text in order_differences(reference, lef_pins(abstract, name), "LEF")]
    if model is not None:
        found += [f"{name}: {text}" for text in order_differences(reference, verilog_ports(model, name),
                                                                   "Verilog")]
    return found
