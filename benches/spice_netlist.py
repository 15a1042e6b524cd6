"""Netlist reading and ngspice runs shared by the command benches and the noise grouping."""
import os
import re
import subprocess

# one thread per run; the kit's models need HSPICE compatibility
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

MODEL = re.compile(r"^sky130_fd_pr__(?P<kind>nfet|pfet|res)_", re.I)


def signoff_paths():
    """Return (run folder, model header, cell netlist) that signoff hands a command bench."""
    return tuple(os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))


def subcircuit(netlist, cell):
    """Return (lines, start, end) with continuations joined; lines[start] is the .subckt line."""
    lines = re.sub(r"\n\+", " ", netlist).splitlines()
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{cell}\s", line, re.I)), None)
    if start is None:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    end = next((i for i in range(start, len(lines)) if re.match(r"\.ends", lines[i], re.I)), None)
    if end is None:
        raise ValueError(f"subcircuit {cell} has no .ends")
    return lines, start, end


def devices(lines, start, end):
    """Yield (line index, fields, kind) for every kit MOS (n, p) and poly resistor (r) of a subcircuit.

    A MOS has four terminals ahead of the model name, a resistor two and
    perhaps its body.
    """
    for i in range(start + 1, end):
        fields = lines[i].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        model = next((k for k, word in enumerate(fields) if MODEL.match(word)), None)
        if model is None:
            continue
        kind = MODEL.match(fields[model])["kind"][0].lower()
        if model not in ((3, 4) if kind == "r" else (5,)):
            raise ValueError(f"{fields[0]} has {model - 1} terminals")
        yield i, fields, kind


def run_ngspice(folder, name, text):
    """Run deck `text` as NAME.sp in folder and return what ngspice printed.

    stderr goes to a file of its own, so that solver notes cannot split a printed line.
    """
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as out, open(log + ".err", "w") as err:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=out, stderr=err)
    with open(log) as handle:
        output = handle.read()
    with open(log + ".err") as handle:
        errors = handle.read()
    if result.returncode != 0 or re.search(r"^\s*Error", output + errors, re.M | re.I):
        raise RuntimeError(f"ngspice failed on {name}, see {log}")
    return output
