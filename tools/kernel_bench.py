#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kernel_bench.py  kernel error on transistors and on the model
# ----------------------------------------------------------------------------
"""Runs the kernel deck, the block characterisation and the model at one
corner, and prints the transistors' and the model's kernel RMS errors and
their agreement.

    kernel_bench.py [--deck benches/kernel.sp] [--schedule build/kernel/schedule.json]

It runs as a signoff command: SIGNOFF_HEADER and SIGNOFF_NETLIST name the
corner's models and the leaf cells, and SIGNOFF_DIR is the run folder. Every
step runs one after another, because a command counts as one core.

CPU time: 26.1 min at typ (the deck 23.4 min, the characterisation 2.5 min,
the model 8 s) against 33.3 min before the deck's KLU solver, 31.0 min at
slow_cold (the deck 26.5 min) and 31.9 min at fast_hot (the deck 29.0 min),
wall time of `signoff sim signoff/conv.toml kernel` on a shared machine,
2026-12-21; 31.9, 33.5 and 31.9 min at typ, slow_cold and fast_hot in the
local .ci/run of commit c358a87 on 8 cores shared with crossing runs.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NOISY_SEED = 1

# ngspice prints these and still exits 0
FATAL_LOG = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|run simulation\(s\) aborted",
                       re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# ---- figures -----------------------------------------------------------------

def read_figures(text, prefix, kernels):
    """Per-kernel figures PREFIX_KERNEL_error_pct from a tool's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), match.group(2))
    figures = {}
    for name in kernels:
        key = f"{prefix}{name}_error_pct"
        if key not in found:
            raise BenchError(f"no figure {key} in the output")
        try:
            figures[name] = float(found[key])
        except ValueError:
            raise BenchError(f"{key} = {found[key]} is not a number")
        if figures[name] != figures[name] or figures[name] < 0:
            raise BenchError(f"{key} = {found[key]} is not an RMS error")
    return figures


def agreement(transistor, model):
    """Largest absolute difference of the kernel RMS errors, and its kernel."""
    if not transistor or set(transistor) != set(model):
        raise BenchError(f"kernels differ: transistors {sorted(transistor)}, model {sorted(model)}")
    worst = max(transistor, key=lambda name: abs(model[name] - transistor[name]))
    return abs(model[worst] - transistor[worst]), worst


# ---- deck --------------------------------------------------------------------

def stdcell_definitions(deck_text, library_path):
    """The kit's standard cells that the deck instantiates, as SPICE text."""
    used = set(re.findall(r"\b(sg13g2_\w+)\s*$", deck_text, re.MULTILINE))
    library = pathlib.Path(library_path).read_text()
    definitions = {match.group(2): match.group(1) for match in
                   re.finditer(r"^(\.subckt\s+(\S+).*?^\.ends\b.*?)$", library, re.MULTILINE | re.DOTALL | re.IGNORECASE)}
    missing = used - set(definitions)
    if missing:
        raise BenchError(f"standard cells {sorted(missing)} are not in {library_path}")
    chosen = [definitions[name] for name in sorted(used)]
    return "\n".join(chosen)


def expand(path, seen=()):
    """A deck with its project includes inlined and $ROOT filled in."""
    lines = []
    for line in pathlib.Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1).startswith(str(ROOT)):
            included = match.group(1)
            if included in seen:
                raise BenchError(f"{included} includes itself")
            if not pathlib.Path(included).exists():
                raise BenchError(f"{path}: {included} does not exist (run make all)")
            lines.append(expand(included, seen + (included,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def write_deck(deck, header, netlist, folder):
    body = expand(deck).splitlines()
    title, body = body[0], "\n".join(body[1:])
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    cells = stdcell_definitions(body, pathlib.Path(pdk) / STDCELLS)
    text = "\n".join([title, f".include {header}", f".include {netlist}", cells, body, ""])
    run = folder / "kernel_run.sp"
    run.write_text(text)
    return run


def run_checked(command, folder, log_name):
    log = folder / log_name
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited {result.returncode}; see {log}")
    return text


def simulate(run, folder):
    text = run_checked(["ngspice", "-b", run.name], folder, "kernel_run.log")
    fatal = FATAL_LOG.search(text)
    if fatal:
        raise BenchError(f"ngspice reported '{fatal.group(0).strip()}'; see {folder / 'kernel_run.log'}")
    if not (folder / "kernel.dat").is_file():
        raise BenchError("the kernel deck wrote no kernel.dat")


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="kernel_bench.py")
    parser.add_argument("--deck", default=str(ROOT / "benches" / "kernel.sp"))
    parser.add_argument("--schedule", default=str(ROOT / "build" / "kernel" / "schedule.json"))
    arguments = parser.parse_args(argv)
    python = sys.executable
    tools = ROOT / "tools"
    try:
        environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR")}
        unset = [name for name, value in environment.items() if not value]
        if unset:
            raise BenchError("not run by signoff: " + ", ".join(f"SIGNOFF_{name}" for name in unset) + " unset")
        folder = pathlib.Path(environment["DIR"])

        # transistors
        run = write_deck(arguments.deck, environment["HEADER"], environment["NETLIST"], folder)
        simulate(run, folder)
        measured = run_checked([python, tools / "kernel_error.py", folder / "kernel.dat", arguments.schedule,
                                "--windows", folder / "windows.csv"], folder, "kernel_error.log")
        kernels = [match.group(1) for match in re.finditer(r"^(\w+)_error_pct\s*=", measured, re.MULTILINE)]
        if not kernels:
            raise BenchError("kernel_error.py printed no kernel")
        transistor = read_figures(measured, "", kernels)
        if not (folder / "supply.dat").is_file():
            raise BenchError("the kernel deck wrote no supply.dat")
        powered = run_checked([python, tools / "phase_power.py", folder / "supply.dat", arguments.schedule],
                              folder, "phase_power.log")

        # characterisation and model
        # The patch runs in the normal mode, so the pixel deck leaves out its
        # CDS frame, which would add about 8 s to the critical path.
        characterised = folder / "characterisation"
        run_checked([python, tools / "characterise.py", characterised, "--normal-only"], folder, "characterise.log")
        params = characterised / "params.txt"
        if not params.is_file():
            raise BenchError(f"the characterisation wrote no {params}")
        modelled = run_checked([python, tools / "model_kernel.py", params, arguments.schedule,
                                "--windows", folder / "model_windows.csv"], folder, "model.log")
        model = read_figures(modelled, "model_", kernels)
        noisy_text = run_checked([python, tools / "model_kernel.py", params, arguments.schedule,
                                  "--noisy", "--seed", str(NOISY_SEED),
                                  "--windows", folder / "noisy_windows.csv"], folder, "model_noisy.log")
        noisy = read_figures(noisy_text, "noisy_", kernels)
        difference, _ = agreement(transistor, model)
    except (BenchError, OSError) as error:
        print(f"kernel_bench.py: error: {error}", file=sys.stderr)
        return 1

    for name in kernels:
        print(f"error_pct = {transistor[name]:.4f}")
    for name in kernels:
        print(f"noisy_error_pct = {noisy[name]:.4f}")
    print(f"agreement_pct = {difference:.4f}")
    print(powered.strip())
    for name in kernels:
        print(f"{name}_error_pct = {transistor[name]:.4f}")
        print(f"model_{name}_error_pct = {model[name]:.4f}")
        print(f"noisy_{name}_error_pct = {noisy[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
