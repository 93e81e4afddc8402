#!/usr/bin/env python3
"""Runs the shaping-time search deck at the corner, then the given deck with the code it found."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEARCH_DECK = "benches/tautrim.sp"
CODE_RANGE = range(16)

# The settings that signoff gives its own deck runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

NGSPICE_ERRORS = re.compile(
    r"error|cannot open|failed|timestep too small|singular matrix|aborted|no such vector"
    r"|simulation interrupted|could not find",
    re.IGNORECASE)
# A warning such as a failed gmin stepping, after which source stepping finds the operating point, is not an
# error; a real failure ends in an error line or stops the run.
WARNING = re.compile(r"^\s*warning:", re.IGNORECASE)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")
PARAM = re.compile(r"^\.param\s", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


# DECKS

def header_parameters(header_text):
    """Parameters that the header sets, such as an `at` value of the row (.param tsel=1.0)."""
    found = {}
    for line in header_text.splitlines():
        if PARAM.match(line):
            for name, value in re.findall(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", line[len(".param"):]):
                found[name.lower()] = value
    return found


def override_parameters(line, values):
    """A .param line with the values of the names given replaced; other names stay as written."""
    def replace(match):
        name = match.group(1)
        if name.lower() in values:
            return f"{name}={values[name.lower()]}"
        return match.group(0)
    return re.sub(r"(?<![A-Za-z0-9_])([A-Za-z_][A-Za-z0-9_]*)=(\{[^}]*\}|\S+)", replace, line)


def project_file(path, root):
    text = open(os.path.join(root, path)).read()
    return text.replace("$ROOT", root)


def inline(text, root, depth=0):
    """Project includes copied in, nested ones too, so that their $ROOT and relative paths resolve."""
    if depth > 8:
        raise BenchError("includes nest more than eight deep")
    out = []
    for line in text.splitlines():
        include = INCLUDE.match(line)
        if include and not os.path.isabs(include.group(1)):
            path = include.group(1)
            if not os.path.isfile(os.path.join(root, path)):
                raise BenchError(f"{path} is missing")
            out.append(f"* {path}")
            out.extend(inline(project_file(path, root), root, depth + 1))
        else:
            out.append(line.replace("$ROOT", root))
    return out


def compose(deck_text, header, netlist, values, root=ROOT):
    """The deck with signoff's header and cells, its parameters overridden and project includes resolved.

    An included project file is copied in, so that its $ROOT (the d_cosim library path) is filled in as
    signoff does for the decks that it runs itself. Parameters are overridden in included files too.
    """
    lines = deck_text.splitlines()
    if not lines or lines[0].startswith((".", "*")) or not lines[0].strip():
        raise BenchError("the deck has no title line")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in inline("\n".join(lines[1:]), root):
        if PARAM.match(line):
            line = override_parameters(line, values)
        out.append(line)
    return "\n".join(out) + "\n"


# RUNS

def figures_of(log_text):
    """Every `name = number` line of a run; a figure line with no number is an error."""
    found = []
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise BenchError(f"figure {name} is not a number: {value}")
        found.append((name, float(value)))
    return found


def code_of(figures):
    codes = [value for name, value in figures if name == "tcode"]
    if len(codes) != 1:
        raise BenchError(f"the search deck printed tcode {len(codes)} times")
    code = codes[0]
    if code != int(code) or int(code) not in CODE_RANGE:
        raise BenchError(f"tcode {code:g} is not a code from 0 to 15")
    return int(code)


def problems_of(log_text):
    return [line.strip() for line in log_text.splitlines()
            if NGSPICE_ERRORS.search(line) and not FIGURE.match(line) and not WARNING.match(line)]


def run(directory, name, text):
    deck = os.path.join(directory, name + ".sp")
    log = os.path.join(directory, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    log_text = open(log).read()
    problems = problems_of(log_text)
    if result.returncode != 0 or problems:
        raise BenchError(f"ngspice failed on {name}.sp (exit {result.returncode}): {'; '.join(problems[:3])}")
    figures = figures_of(log_text)
    if not figures:
        raise BenchError(f"{name}.sp printed no figures")
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: tcode_bench.py DECK", file=sys.stderr)
        return 2
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"tcode_bench: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        deck_path = os.path.join(ROOT, argv[1])
        if not os.path.isfile(deck_path):
            raise BenchError(f"{argv[1]} is missing")
        values = header_parameters(open(header).read())
        with open(os.path.join(directory, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)

        # SHAPING-TIME SEARCH
        search = run(directory, "tautrim", compose(project_file(SEARCH_DECK, ROOT), header, netlist, values))
        code = code_of(search)

        # MEASURING DECK AT THAT CODE
        values["tcode"] = str(code)
        figures = run(directory, "measure", compose(open(deck_path).read(), header, netlist, values))
    except (BenchError, OSError) as error:
        print(f"tcode_bench: {error}", file=sys.stderr)
        return 1

    print(f"tcode = {code}")
    for name, value in search:
        if name.startswith("tau_error"):
            print(f"{name} = {value:.6g}")
    for name, value in figures:
        if name != "tcode":
            print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
