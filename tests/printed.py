"""The 'name = value' lines that a bench prints, each once."""


def figures(stdout, kind=float):
    found = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            assert name not in found, f"{name} printed twice"
            found[name] = kind(value)
    return found
