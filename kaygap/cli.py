import argparse
import sys

from kaygap.bounds import BoundError
from kaygap.compare import CompareError
from kaygap.core import PredictError
from kaygap.design import DesignError
from kaygap.kit import KitError
from kaygap.netlist import NetlistError
from kaygap.runner import RunError
from kaygap.store import TableError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kaygap", description="bandgap sizing on SKY130 from extracted tables")
    commands = parser.add_subparsers(dest="command", required=True)

    tables = commands.add_parser("tables", help="extract the device tables by batch ngspice")
    tables.add_argument("--out", default="build/tables", help="table folder (default: build/tables)")
    tables.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the core count)")
    tables.add_argument("--kit", default=None, help="kit under PDK_ROOT (default: $PDK or sky130A)")
    tables.add_argument("--only", nargs="+", choices=["mos", "pnp", "res", "mismatch"], help="stages to build")
    tables.add_argument("--sizing", default=None,
                        help="sizing or design file whose MOS units get tables of their own (default: none)")

    netlist = commands.add_parser("netlist", help="write the bandgap schematic and its arrays from a sizing file")
    netlist.add_argument("--sizing", default="build/sizing/bandgap.json",
                         help="sizing file (default: build/sizing/bandgap.json)")
    netlist.add_argument("--out", default="build/cells/bandgap.spice",
                         help="schematic to write (default: build/cells/bandgap.spice)")

    predict = commands.add_parser("predict", help="predict the DC, temperature and small-signal figures of a sizing")
    predict.add_argument("--sizing", default="build/sizing/bandgap.json",
                         help="sizing file (default: build/sizing/bandgap.json)")
    predict.add_argument("--tables", default="build/tables", help="table folder (default: build/tables)")
    predict.add_argument("--config", default="signoff/bandgap.toml",
                         help="signoff configuration whose corners and limits apply (default: signoff/bandgap.toml)")
    predict.add_argument("--out", default="build/sizing/predictions.json",
                         help="predictions to write (default: build/sizing/predictions.json)")
    predict.add_argument("--kit", default=None, help="kit whose library built the tables (default: $PDK or sky130A)")

    corners = commands.add_parser("corners", help="prune the corner set to the points that move each figure")
    corners.add_argument("--sizing", default="build/sizing/bandgap.json",
                         help="sizing file (default: build/sizing/bandgap.json)")
    corners.add_argument("--tables", default="build/tables", help="table folder (default: build/tables)")
    corners.add_argument("--config", default="signoff/bandgap.toml",
                         help="signoff configuration whose limits apply (default: signoff/bandgap.toml)")
    corners.add_argument("--out", default="build/sizing/corners.json",
                         help="pruned corners to write (default: build/sizing/corners.json)")
    corners.add_argument("--jobs", type=int, default=None,
                         help="process and sheet corners evaluated at once (default: the core count, at most 15)")
    corners.add_argument("--kit", default=None, help="kit whose library built the tables (default: $PDK or sky130A)")

    size = commands.add_parser("size", help="size the bandgap from a design file, one candidate per PNP ratio")
    size.add_argument("design", nargs="?", default="design/bandgap.toml",
                      help="design file (default: design/bandgap.toml)")
    size.add_argument("--tables", default="build/tables", help="table folder (default: build/tables)")
    size.add_argument("--out", default="build/sizing/bandgap.json",
                      help="sizing to write, with candidates.json beside it (default: build/sizing/bandgap.json)")
    size.add_argument("--jobs", type=int, default=None, help="candidates sized at once (default: one each)")
    size.add_argument("--kit", default=None, help="kit whose library built the tables (default: the design's kit)")

    compare = commands.add_parser("compare", help="hold the predictions against ngspice within the locked bounds")
    source = compare.add_mutually_exclusive_group(required=True)
    source.add_argument("--schematic", action="store_true",
                        help="simulate the written schematic at every corner, in runs of its own")
    source.add_argument("--extracted", action="store_true",
                        help="read the figures that signoff run left in build/signoff/bandgap/spec/values.csv")
    compare.add_argument("--sizing", default="build/sizing/bandgap.json",
                         help="sizing file (default: build/sizing/bandgap.json)")
    compare.add_argument("--predictions", default="build/sizing/predictions.json",
                         help="predictions of kaygap predict (default: build/sizing/predictions.json)")
    compare.add_argument("--config", default="signoff/bandgap.toml",
                         help="signoff configuration whose corners apply (default: signoff/bandgap.toml)")
    compare.add_argument("--bounds", default="signoff/prediction.bounds.toml",
                         help="agreement bounds (default: signoff/prediction.bounds.toml)")
    compare.add_argument("--values", default="build/signoff/bandgap/spec/values.csv",
                         help="signoff's figures, for --extracted (default: build/signoff/bandgap/spec/values.csv)")
    compare.add_argument("--out", default="build/compare", help="run folders, for --schematic (default: build/compare)")
    compare.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default: 2)")
    compare.add_argument("--fresh", action="store_true",
                         help="simulate every run again, even one whose deck and inputs are unchanged")
    compare.add_argument("--kit", default=None, help="kit whose combined library is simulated (default: $PDK or sky130A)")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "tables":
            from kaygap.tables import build
            if arguments.jobs is not None and arguments.jobs < 1:
                parser.error("--jobs must be at least 1")
            build(arguments.out, arguments.only, arguments.jobs, arguments.kit, sizing=arguments.sizing)
        elif arguments.command == "netlist":
            from kaygap.netlist import write
            write(arguments.sizing, arguments.out)
        elif arguments.command == "predict":
            from kaygap.predict import run
            run(arguments.sizing, arguments.tables, arguments.config, arguments.out, kit=arguments.kit)
        elif arguments.command == "corners":
            from kaygap.corners import run
            if arguments.jobs is not None and arguments.jobs < 1:
                parser.error("--jobs must be at least 1")
            run(arguments.sizing, arguments.tables, arguments.config, arguments.out, arguments.jobs, kit=arguments.kit)
        elif arguments.command == "size":
            from kaygap.size import size
            if arguments.jobs is not None and arguments.jobs < 1:
                parser.error("--jobs must be at least 1")
            size(arguments.design, arguments.tables, arguments.out, jobs=arguments.jobs, kit=arguments.kit)
        elif arguments.command == "compare":
            from kaygap import compare as check
            if arguments.jobs < 1:
                parser.error("--jobs must be at least 1")
            if arguments.schematic:
                agrees = check.schematic(arguments.sizing, arguments.predictions, arguments.config, arguments.bounds,
                                         arguments.out, arguments.jobs, arguments.fresh, arguments.kit)
            else:
                agrees = check.extracted(arguments.predictions, arguments.config, arguments.bounds, arguments.values)
            return 0 if agrees else 1
    except (BoundError, CompareError, DesignError, KitError, NetlistError, PredictError, RunError, TableError) as error:
        print(f"kaygap: {error}", file=sys.stderr)
        return 1
    return 0
