"""Command line: chardrift mission | compare | char | check | sheet | pslut.

Exit status: 0 done; 1 a check failed or a run missed (listed); 2 bad input (file, line, field,
or the option); 130 interrupted (Ctrl-C); 143 terminated (SIGTERM, as `timeout` sends it). On
130 and 143 every ngspice child has been stopped first.
"""

import argparse
import contextlib
import math
import signal
import sys
import threading
from pathlib import Path

from . import kit
from .errors import InputError, OptionError, RunFailed, Terminated
from .fileio import check_folder
from .lock import BuildLock
from .spice import default_jobs

AGE = ("a duration: a number and a unit, one of s, min, h, d, w, mo (30 d), y (365 d), "
       "e.g. 30s, 10min, 2h, 1d, 1w, 1mo, 1y")
SEED = "seed of the switching-trap draws (numpy PCG64), an integer >= 0; default 11"
TRAPS = "trap set CSV; default tests/cases/traps_sky130_pfet.csv of the package's repository"
JOBS = ("an integer >= 1; default the CPUs this process may run on (its affinity, {} here), "
        "not every core of the machine")
NGSPICE_COMMANDS = ("char", "check")
KIT = ("the process kit under $PDK_ROOT: sky130 (sky130A, the hd cells) or sg13g2 (ihp-sg13g2, its "
       "sg13g2_stdcell cells and PSP devices); default sky130")


def _duty(text):
    """--duty: a number; its range, 0 to 1, is the missions code's check."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def _parser():
    p = argparse.ArgumentParser(prog="chardrift", description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="command", required=True)

    m = sub.add_parser("mission", help="trace of one mission's PMOS threshold shift")
    m.add_argument("mission",
                   help="mission YAML file (e.g. missions/hot_cycle.yaml), or the name of one of the "
                        "package's missions (missions/<name>.yaml of its repository, e.g. hot_cycle)")
    m.add_argument("--method", default="trap",
                   help="trap (the switching-trap reference), ea or perm (the CET map under the "
                        "activation-energy or the permanent-shift transformation), or pslut (the "
                        "phase-space table at T0, in 10-minute steps); default trap")
    m.add_argument("--seed", type=int, default=11, help=SEED + " (used by --method trap)")
    m.add_argument("--age", default=None,
                   help=f"age of the trace, {AGE}; default the mission's own `age` "
                        "(one pass of the phases without one)")
    m.add_argument("--duty", type=_duty, default=None,
                   help="stress duty that replaces every phase's duty, a number from 0 to 1 (a PMOS's "
                        "own stress duty: 0 never stressed, 1 DC stress); default each phase's own")
    m.add_argument("--traps", default=None, help=TRAPS)
    m.add_argument("--out", default="out",
                   help="output folder, for <mission>_<method>.csv; default out")
    m.add_argument("--table", default=None,
                   help="phase-space table of --method pslut; default build/pslut/<trap set>.npz, made "
                        "on the duties of <out>/pslut/duties.txt when it does not exist yet. The entries "
                        "a mission needs are computed and written back into it")

    c = sub.add_parser("compare", help="CET map (ea, perm) against the trap reference, per mission "
                       "and per group beside the document's tables")
    c.add_argument("missions_dir", nargs="?", default=None,
                   help="folder of mission YAML files; default missions/ of the package's repository")
    c.add_argument("--ref", default="trap",
                   help="the reference: trap (the switching-trap model), the only one; default trap")
    c.add_argument("--seed", type=int, default=11, help=SEED)
    c.add_argument("--method", default="ea,perm",
                   help="methods, comma-separated, from ea and perm (the CET map) and pslut (the "
                        "phase-space table at T0, on build/pslut/<trap set>.npz and the duties of "
                        "out/pslut/duties.txt, with the state family's own step beside it); default ea,perm")
    c.add_argument("--group", action="append", default=None,
                   help="only the missions of this group (a mission's `group` field); repeatable; "
                        "default every group")
    c.add_argument("--traps", action="append", default=None, help=TRAPS + "; repeatable: sets side by side")
    c.add_argument("--tables", default=None,
                   help="the document's figures, a CSV; default doc/thesis_tables.csv of the "
                        "package's repository")
    c.add_argument("--jobs", type=int, default=None,
                   help="worker processes, " + JOBS.format(default_jobs()))

    ch = sub.add_parser("char", help="characterise fresh and aged Liberty views")
    ch.add_argument("cells_dir", help="cell folder: cells.yaml and the cells' netlists (e.g. cells/)")
    ch.add_argument("--mission", default=None,
                    help="mission name (missions/<name>.yaml of the package's repository) or a "
                         "mission YAML file; without it, only the fresh view")
    ch.add_argument("--age", default=None,
                    help=f"age of the view, {AGE}; default the mission's own `age`; needs --mission")
    ch.add_argument("--method", default="trap",
                    help="what drives the aged view: trap (the switching-trap reference), ea or "
                         "perm (the CET map, written only if every shift is within 1 mV of the "
                         "reference); default trap")
    ch.add_argument("--kit", default="sky130", help=KIT + "; with sg13g2 the views go to <out>/sg13g2/")
    ch.add_argument("--corner", default="kit",
                    help="the kit corner to characterise at: kit (the kit's typical corner); at sky130 also "
                         "tt_025C_1v80 (its typical corner), ss_100C_1v60 or ff_n40C_1v95 (its sign-off "
                         "corners); at sg13g2 typ_1p20V_25C, the one corner characterised so far; default kit")
    ch.add_argument("--seed", type=int, default=11, help=SEED)
    ch.add_argument("--jobs", type=int, default=None,
                    help="ngspice workers, one ngspice process each, " + JOBS.format(default_jobs()))
    ch.add_argument("--cells", default=None,
                    help="comma-separated subset of the cells in cells.yaml (e.g. "
                         "sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__nand2_1); default every cell")
    ch.add_argument("--traps", default=None,
                    help="trap set CSV; default the kit's own, tests/cases/traps_sky130_pfet.csv (sky130) or "
                         "tests/cases/traps_sg13g2_lv_pmos.csv (sg13g2) of the package's repository; used "
                         "with --mission")
    ch.add_argument("--out", default="out",
                    help="output folder: Liberty views, derate CSV, report; default out")
    ch.add_argument("--build", default="build",
                    help="work folder: derived device models, view netlists, ngspice run folders; "
                         "default build")
    ch.add_argument("--aged-only", action="store_true",
                    help="characterise only the aged view (the fresh view is not rewritten)")

    k = sub.add_parser("check", help="own checks on written views (aging: aged minus fresh against ngspice; "
                       "sheet: OpenSTA and Icarus on the sheet's SDF, and the timed paths)")
    checks = k.add_subparsers(dest="what", required=True, metavar="{aging,sheet}")
    ka = checks.add_parser("aging", help="aged minus fresh delay of a rising arc of every cell against a "
                           "separate ngspice run (limit 20%%)")
    ka.add_argument("cells_dir", nargs="?", default=None,
                    help="cell folder: cells.yaml and the cells' netlists; default cells/ of the package's "
                         "repository (sg13g2: cells/sg13g2/)")
    ka.add_argument("--kit", default="sky130", help=KIT)
    ka.add_argument("--fresh", default=None,
                    help="fresh Liberty view; default out/fresh_tt_025C_1v80.lib (sg13g2: "
                         "out/sg13g2/fresh_typ_1p20V_25C.lib)")
    ka.add_argument("--aged", default=None,
                    help="aged Liberty view; default out/hot_cycle.lib (sg13g2: out/sg13g2/hot_cycle.lib)")
    ka.add_argument("--view", default="hot_cycle",
                    help="name of the aged view, whose netlists are in <build>/netlists/<view>; "
                         "default hot_cycle")
    ka.add_argument("--cells", default=None,
                    help="comma-separated subset of cells.yaml (the cells of the views); default every cell")
    ka.add_argument("--build", default="build",
                    help="work folder of the char runs that wrote the views; default build")
    ka.add_argument("--jobs", type=int, default=None,
                    help="ngspice workers, one ngspice process each, " + JOBS.format(default_jobs()))

    ks = checks.add_parser("sheet", help="OpenSTA reads each design back with its SDF; Icarus runs adder8 on "
                           "the SDF's typical values and on the specify delays against the sum along the "
                           "path, and with -Tmax against OpenSTA's arrival of the same path; each design's "
                           "first sensitised path is timed against a transistor-level ngspice run")
    ks.add_argument("--lib", required=True,
                    help="the Liberty view whose sheet is checked (e.g. out/hot_cycle.lib); its sheet must "
                         "have been written by chardrift sheet")
    ks.add_argument("--fresh", default=None,
                    help="the fresh Liberty view of the same cells; its sheet is checked too (write it "
                         "first with chardrift sheet --lib <fresh>), and the aged-minus-fresh path delay is "
                         "held against ngspice's")
    ks.add_argument("--out", default="out", help="the folder that holds sheet/<library>/; default out")
    ks.add_argument("--cells-dir", default=None,
                    help="cell folder whose cells.yaml and netlists the timed paths' ngspice runs use; "
                         "default the folder of the library's kit in the package's repository, cells/ "
                         "(sky130) or cells/sg13g2/ (sg13g2)")
    ks.add_argument("--build", default="build",
                    help="work folder of the timed-path ngspice runs; default build")
    ks.add_argument("--jobs", type=int, default=None,
                    help="ngspice workers, one ngspice process each, " + JOBS.format(default_jobs()))

    s = sub.add_parser("sheet", help="Verilog models with specify, the designs mapped by Yosys, and their "
                       "SDF from OpenSTA, under <out>/sheet/<library>/")
    s.add_argument("--lib", required=True, help="a Liberty view that chardrift char wrote (e.g. out/hot_cycle.lib)")
    s.add_argument("--out", default="out", help="output folder; the sheet goes to <out>/sheet/<library>/; default out")
    s.add_argument("--cells-dir", default=None,
                   help="cell folder whose cells.yaml gives each cell's function; default the folder of the "
                        "library's kit in the package's repository, cells/ (sky130) or cells/sg13g2/ (sg13g2)")
    s.add_argument("--build", default="build",
                   help="work folder: derived devices, calibration and shift caches, ngspice run folders of "
                        "the plots; default build")
    s.add_argument("--jobs", type=int, default=None,
                   help="ngspice workers of the plots, one ngspice process each, " + JOBS.format(default_jobs()))
    s.add_argument("--no-plots", action="store_true",
                   help="write no delay-versus-age plots (the Verilog models, designs and SDF only)")

    ps = sub.add_parser("pslut", help="phase-space table: the duty study that picks its distinctive duties, "
                        "and the table at T0")
    pslut = ps.add_subparsers(dest="what", required=True, metavar="{study,build}")
    st = pslut.add_parser("study", help="two 10-minute intervals at 35 duties from 1%% to 99%% (1,225 "
                          "scenarios) and the Nelder-Mead fit of k = 3 to 12 distinctive duties; writes "
                          "<out>/pslut/duties.txt, duty_study.csv, .md and .png")
    st.add_argument("--traps", default=None, help=TRAPS)
    st.add_argument("--frequency", type=float, default=10.0,
                    help="stress frequency of both intervals in Hz, above 0 and a whole number of periods "
                         "in 10 minutes; default 10")
    st.add_argument("--temperature", type=float, default=300.0,
                    help="temperature of both intervals in K, from 200 to 450 (the missions' range); "
                         "default 300")
    st.add_argument("--out", default="out", help="output folder; the study goes to <out>/pslut/; default out")
    bd = pslut.add_parser("build", help="every entry of the phase-space table at T0: D' and R' of each grid "
                          "state (48 D x 21 C x 22 R) after a 10-minute step at each table duty and at 1 and "
                          "10 Hz; writes <out>/pslut/<trap set>.npz, keeping the entries it holds already")
    bd.add_argument("--traps", default=None, help=TRAPS)
    bd.add_argument("--duties", default="out/pslut/duties.txt",
                    help="the duty study's duties.txt (chardrift pslut study); default out/pslut/duties.txt")
    bd.add_argument("--jobs", type=int, default=None,
                    help="worker processes, " + JOBS.format(default_jobs()))
    bd.add_argument("--out", default="build", help="build folder; the table goes to <out>/pslut/; default build")
    return p


def _check_options(args):
    """Values argparse's types do not check: a bad one is an OptionError naming its option."""
    jobs = getattr(args, "jobs", None)
    if jobs is not None and jobs < 1:
        raise OptionError("--jobs", f"{jobs} workers: give an integer >= 1 (or leave --jobs out "
                                    "for the default)")
    seed = getattr(args, "seed", None)
    if seed is not None and seed < 0:
        raise OptionError("--seed", f"{seed}: the seed is an integer >= 0")
    chosen = getattr(args, "kit", None)
    if chosen is not None and chosen not in kit.KITS:
        raise OptionError("--kit", f"{chosen!r} is not a kit chardrift knows; give one of {', '.join(kit.KITS)}")


def _terminate(signum, frame):
    # Ignore a second TERM: it would cut short the stopping of the ngspice children.
    signal.signal(signal.SIGTERM, signal.SIG_IGN)
    raise Terminated()


@contextlib.contextmanager
def _term_as_interrupt(active):
    """SIGTERM raises Terminated, a KeyboardInterrupt, while the block runs; the handler before
    is put back after it. The ngspice children sit in their own process groups, so a TERM sent
    to our group (by `timeout`, say) would not reach them otherwise."""
    if not active or threading.current_thread() is not threading.main_thread():
        yield
        return
    before = signal.signal(signal.SIGTERM, _terminate)
    try:
        yield
    finally:
        signal.signal(signal.SIGTERM, signal.SIG_DFL if before is None else before)


@contextlib.contextmanager
def _folders(args):
    """--out and --build checked for writing before any work, and the build folder locked for
    the run (exit 2 on a folder that another run holds)."""
    out, build = getattr(args, "out", None), getattr(args, "build", None)
    if out is not None:
        check_folder(out, "--out")
    if build is None:
        yield
        return
    check_folder(build, "--build")
    with BuildLock(build):
        yield


def _run(args):
    if args.command == "mission":
        from .missions_cli import cmd_mission
        return cmd_mission(args)
    if args.command == "compare":
        from .compare import cmd_compare
        return cmd_compare(args)
    if args.command == "char":
        from .char import cmd_char
        with kit.using(args.kit):
            return cmd_char(args)
    if args.command == "check" and args.what == "sheet":
        from .sheetcheck import cmd_check_sheet
        return cmd_check_sheet(args)
    if args.command == "check":
        from .checks import cmd_check
        with kit.using(args.kit) as chosen:
            # the other kit's defaults: its cell folder and the views char writes for it
            views = Path("out") / chosen.out_folder
            if chosen.name != kit.DEFAULT_KIT:
                from . import repo
                if args.cells_dir is None:
                    args.cells_dir = str(repo.CELLS / chosen.name)
                if args.fresh is None:
                    args.fresh = str(views / f"fresh_{chosen.typical}.lib")
            if args.aged is None:
                args.aged = str(views / "hot_cycle.lib")
            return cmd_check(args)
    if args.command == "pslut" and args.what == "build":
        from .pslut import cmd_pslut_build
        return cmd_pslut_build(args)
    if args.command == "pslut":
        from .pslut import cmd_pslut
        return cmd_pslut(args)
    from .sheet import cmd_sheet
    return cmd_sheet(args)


def main(argv=None):
    try:
        args = _parser().parse_args(argv)
        _check_options(args)
        with _folders(args), _term_as_interrupt(args.command in NGSPICE_COMMANDS):
            return _run(args)
    except InputError as e:
        print(f"chardrift: input error: {e}", file=sys.stderr)
        return 2
    except RunFailed as e:
        print(f"chardrift: run failed: {e}", file=sys.stderr)
        return 1
    except KeyboardInterrupt as e:
        # spice.Pool has stopped every ngspice child; outputs are only ever renamed into place whole
        if isinstance(e, Terminated):
            print("chardrift: terminated", file=sys.stderr)
            return 143
        print("chardrift: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
