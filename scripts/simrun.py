"""Running ngspice and Icarus from a signoff command bench: the run's header and netlist are
prepended to a project deck, each tool's output is kept in the run folder, and any failure ends
the bench (a figure is never a default)."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
# The calibration logic's sources, both tops, for the Icarus benches of the command benches
LOGIC = ["rtl/gustwake_cal.sv", "rtl/gustwake_cal_dual.sv", "rtl/gustwake_cal_seq.sv",
         "rtl/gustwake_cal_engine.sv"]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def write_spiceinit(rundir):
    """ngspice's start-up file in the run folder: one thread, the kit's compatibility mode."""
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)


def env(name):
    v = os.environ.get(name, "")
    if not v:
        sys.exit(f"{name} is not set (run as a signoff command bench)")
    return v


def run(cmd, log, cwd):
    # ROOT for the decks' included files, which ngspice reads as an environment variable
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT,
                           env=dict(os.environ, ROOT=ROOT))
    text = open(log).read()
    if p.returncode != 0:
        sys.stdout.write(text[-3000:])
        sys.exit(f"{' '.join(cmd)} exited {p.returncode} (log {log})")
    return text


def spice(deck, name, header, netlist, rundir):
    """The deck with the run's header and netlist prepended; ngspice's output."""
    lines = open(os.path.join(ROOT, deck)).read().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    path = os.path.join(rundir, name + ".sp")
    with open(path, "w") as f:
        f.write(f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n")
    text = run(["ngspice", "-b", path], os.path.join(rundir, name + ".log"), rundir)
    for bad in ("Error", "error:"):
        if bad in text:
            sys.stdout.write(text[-3000:])
            sys.exit(f"ngspice reported '{bad}' in {name}.log")
    return text


def icarus(top, src, name, rundir, params=()):
    exe = os.path.join(rundir, name + ".vvp")
    cmd = ["iverilog", "-g2012", "-I", rundir, "-s", top, "-o", exe]
    for p in params:
        cmd += ["-P", p]
    cmd += [os.path.join(ROOT, s) for s in src]
    run(cmd, os.path.join(rundir, name + ".build.log"), rundir)
    return run(["vvp", "-n", exe], os.path.join(rundir, name + ".log"), rundir)
