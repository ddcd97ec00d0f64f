"""Reading SPICE netlists as text."""


class NetlistError(Exception):
    """A netlist that cannot be read as the project writes them."""


def logical_lines(text):
    """The lines of a SPICE text with continuation lines (+) joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines
