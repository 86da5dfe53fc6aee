import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from loop import NGSPICE_ERROR, BenchError, logical_lines, parse, split_options

ROOT = Path(__file__).resolve().parents[1]
CARD_CELL = "kaygap_xhigh_po_card"
XHIGH = re.compile(r"res_xhigh_po", re.IGNORECASE)
FIXED = re.compile(r"sky130_fd_pr__res_xhigh_po_(0p35|0p69|1p41|2p85|5p73)", re.IGNORECASE)
GENERIC = "sky130_fd_pr__res_xhigh_po"

# The kit's res_xhigh_po with its body as a plain resistor, so that ngspice applies
# the tc1 and tc2 of the resbody card, which it drops from the kit's behavioural body.
# Heads, parasitic capacitors and mismatch are the kit's; the voltage coefficients
# are left out.
CARD_SUBCIRCUIT = f"""\
.subckt {CARD_CELL} r0 r1 sub w=1 l=1 mult=1
.param leff={{l-0.0592}} weff={{w-0.056+2*sw_polycd}}
+ rhead={{188.2/(weff-0.0672*max(0.69-w,0)+1.41)*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}}
+ rbody={{sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}}
rend1 r0 t1 card_head r={{rhead}}
rend2 t2 r1 card_head r={{rhead}}
xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w={{weff}} l={{l+2.08}} m=0.5
xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w={{weff}} l={{l+2.08}} m=0.5
rbody t1 t2 card_body r={{rbody}}
.model card_body r tc1={{-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}} tc2=2.7e-6 tnom=25
.model card_head r tc1=-4.3e-4 tc2=-1.3e-5 tnom=25
.ends {CARD_CELL}
"""

# deck, post, figures, whether ngspice or the post prints them, and the deck lines that the card view drops
PARTS = {
    "temp": ("temp.sp", "temp.py", ("tc_ppm", "vref_swing"), "post", None),
    "supply": ("supply.sp", "operating.py", ("idd",), "ngspice", None),
    # the plain body has its own thermal noise, so the injectors would count it twice
    "noise": ("noise.sp", "noise.py", ("vn_10k",), "post",
              re.compile(r"\.include\s+\$ROOT/build/cells/body_noise\.spice\s*$", re.IGNORECASE)),
}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def parameters(words, line):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise BenchError(f"cannot read the parameter '{word}' of: {line}")
        found[key.lower()] = value
    return found


def card_instance(line):
    """The line with a res_xhigh_po instance moved to the card cell, or None if it holds none."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    if words[0][0].lower() != "x":
        return None
    nodes, options = split_options(words)
    model = nodes[-1]
    fixed = FIXED.fullmatch(model)
    if not fixed and model.lower() != GENERIC:
        return None

    if len(nodes) != 5:
        raise BenchError(f"{model} needs three nodes: {line}")
    given = parameters(options, line)
    allowed = {"l", "mult"} if fixed else {"w", "l", "mult"}
    unknown = sorted(set(given) - allowed)
    if unknown:
        raise BenchError(f"cannot rewrite {', '.join(unknown)}= on {model}: {line}")
    missing = sorted(allowed - {"mult"} - set(given))
    if missing:
        raise BenchError(f"{model} has no {', '.join(missing)}=: {line}")

    if fixed:
        given["w"] = fixed.group(1).lower().replace("p", ".")
    order = ["w", "l"] + (["mult"] if "mult" in given else [])
    return " ".join([*nodes[:4], CARD_CELL, *(f"{key}={given[key]}" for key in order)])


def card_netlist(text):
    """(the netlist with every res_xhigh_po body as a plain resistor with the card's tempco, number of bodies)"""
    # a subcircuit without .ends is a cut netlist
    parse(text)
    lines, count = [], 0
    for line in logical_lines(text):
        if line.split()[0].lower() == ".end":
            continue
        rewritten = card_instance(line)
        if rewritten is not None:
            line, count = rewritten, count + 1
        lines.append(line)

    # any res_xhigh_po left is a form the rewrite does not know, and would keep a flat body
    for line in lines:
        if XHIGH.search(line):
            raise BenchError(f"a res_xhigh_po body is left after the rewrite: {line}")
    if count == 0:
        raise BenchError("the netlist holds no res_xhigh_po instance")
    return "\n".join([*lines, CARD_SUBCIRCUIT]), count


def subcircuit_names(text):
    return {line.split()[1].lower() for line in logical_lines(text) if line.split()[0].lower() == ".subckt"}


def deck_body(name, dropped, cells):
    """The lines of a bench deck between its title and .end, less the dropped ones."""
    path = ROOT / "benches" / name
    lines = path.read_text().splitlines()[1:]
    if dropped is not None:
        lines = [line for line in lines if not dropped.match(line)]
    lines = [line for line in lines if line.strip().lower() != ".end"]

    # every instance left must be a cell of the netlist, so no injector of another name stays, and an include
    # left is one that only signoff resolves
    for line in logical_lines("\n".join(lines)):
        words = line.split()
        if words[0].lower() == ".include":
            raise BenchError(f"{name} includes a file that the card view does not read: {line}")
        if words[0][0].lower() == "x":
            nodes, _ = split_options(words)
            if nodes[-1].lower() not in cells:
                raise BenchError(f"{name} instantiates {nodes[-1]}, which is not a cell of the netlist: {line}")
    return "\n".join(lines)


def simulate(folder, part, header, cells_path, cells, vdd):
    deck, post, names, printer, dropped = PARTS[part]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text = "\n".join([
        f"card view of benches/{deck}",
        f'.include "{header}"',
        f'.include "{cells_path}"',
        f".param vdd={vdd}",
        deck_body(deck, dropped, cells),
        ".end",
        "",
    ])
    (folder / deck).write_text(text)

    log_path = folder / f"{part}.log"
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=os.environ | {"OMP_NUM_THREADS": "1"})
    log = log_path.read_text(errors="replace")
    if done.returncode != 0 or (bad := NGSPICE_ERROR.search(log)):
        cause = bad.group(0) if done.returncode == 0 else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on the card view of {deck} ({cause}); see {log_path}")

    checked = subprocess.run([sys.executable, str(ROOT / "benches" / post)], cwd=ROOT, capture_output=True,
                             text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    printed = checked.stdout + checked.stderr
    if checked.returncode != 0:
        raise BenchError(f"{post} refused the card view of {deck}: {printed.strip()}")

    source = log if printer == "ngspice" else checked.stdout
    figures = []
    for figure in names:
        values = [value for name, value in FIGURE.findall(source) if name == figure]
        if len(values) != 1:
            raise BenchError(f"{len(values)} values of {figure} from the card view of {deck}, expected one")
        try:
            value = float(values[0])
        except ValueError:
            raise BenchError(f"{figure} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{figure} = {values[0]} is not finite")
        figures.append((figure, value))
    notes = [line for line in checked.stdout.splitlines() if line.strip() and not FIGURE.fullmatch(line)]
    return figures, notes


def run(parts, netlist_path, header_path, folder, vdd):
    try:
        if not math.isfinite(float(vdd)):
            raise ValueError
    except ValueError:
        raise BenchError(f"the supply '{vdd}' is not a number") from None
    folder.mkdir(parents=True, exist_ok=True)
    netlist, count = card_netlist(Path(netlist_path).read_text())
    cells_path = (folder / "card_cells.spice").resolve()
    cells_path.write_text(netlist)
    cells = subcircuit_names(netlist)
    header = Path(header_path).resolve()
    if not header.is_file():
        raise BenchError(f"no header {header}")
    return count, [simulate(folder / part, part, header, cells_path, cells, vdd) for part in parts]


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("parts", nargs="+", choices=sorted(PARTS))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    options = parser.parse_args(arguments)
    if not (options.netlist and options.header and options.dir and options.vdd):
        print("card bench: netlist, header, run folder and supply must be given "
              "(or SIGNOFF_NETLIST, _HEADER, _DIR, _VDD)", file=sys.stderr)
        return 2

    try:
        count, results = run(options.parts, options.netlist, options.header, Path(options.dir), options.vdd)
    except (BenchError, OSError, ValueError) as problem:
        print(f"card bench failed: {problem}", file=sys.stderr)
        return 1

    print(f"card view: {count} res_xhigh_po bodies as plain resistors with the tc1 and tc2 of the kit's resbody card")
    for figures, notes in results:
        for note in notes:
            print(note)
        for figure, value in figures:
            print(f"{figure} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
