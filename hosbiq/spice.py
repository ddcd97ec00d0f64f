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


def subcircuit_bodies(text):
    """{name: (ports, [words of each element line])} of every subcircuit in a SPICE text, names in lower case."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current][1].append(words)
    return found
