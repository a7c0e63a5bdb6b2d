"""The intoc command line."""

import argparse
import json
import sys
import time
from pathlib import Path

from . import colamp_sizing, gmid, lesson, lookup, netlist, paper, sizing, stage


def main(argv=None):
    parser = argparse.ArgumentParser(prog="intoc", description="Which node of a stage owns its bandwidth.")
    commands = parser.add_subparsers(dest="command", required=True)

    analyse = commands.add_parser("analyse", help="node time constants, Miller estimate, poles and bandwidth")
    analyse.add_argument("netlist")
    analyse.add_argument("--input", required=True, help="the input voltage or current source")
    analyse.add_argument("--output", required=True, help="the output node")
    analyse.add_argument("--control", help="the control node (gate or base); default: the input source's node")
    analyse.add_argument("--source-resistance", help="resistance put in series with the input source")
    analyse.add_argument("--load", help="capacitance added from the output node to ground")
    analyse.add_argument("--mid-band", help="mid-band frequency of the -3 dB search; by default a hundredth "
                                            "of the lowest pole that weighs at DC, or lower until flat")
    analyse.add_argument("--json", action="store_true", help="print the figures as JSON")
    analyse.add_argument("--plot", help="write a PNG Bode plot and pole map (.png is added where missing)")
    analyse.add_argument("--keep", help="keep the ngspice run folders here")

    essay = commands.add_parser("paper", help='the stage of "The node the bandwidth belongs to" against its figures')
    essay.add_argument("--deck", default=str(paper.STAGE), help="the stage (default: the embedded essay stage)")
    essay.add_argument("--json", action="store_true", help="print the figures as JSON")
    essay.add_argument("--keep", help="keep the ngspice run folders here")

    tables = commands.add_parser("gmid", help="build the gm/ID tables, or look a point up in them")
    tables.add_argument("--kit", default="sky130A", help="the kit under PDK_ROOT (sky130A)")
    tables.add_argument("--device", nargs="+", default=list(gmid.DEVICES), help="nfet, pfet or both")
    tables.add_argument("--corner", nargs="+", default=list(gmid.CORNERS), help="corners (tt ss ff)")
    tables.add_argument("--folder", help="where the tables go (default $INTOC_GMID or build/gmid)")
    tables.add_argument("--jobs", type=int, help="ngspice processes at once (default: the usable cores)")
    tables.add_argument("--lookup", nargs=2, metavar=("DEVICE", "CORNER"),
                        help="print every quantity at one point of a table instead of building")
    tables.add_argument("--length", type=float, help="L in um, with --lookup")
    tables.add_argument("--gm-id", type=float, help="gm/ID in 1/V, with --lookup")
    tables.add_argument("--vgs", type=float, help="VGS in V, with --lookup, in place of --gm-id")
    tables.add_argument("--vds", type=float, default=0.6, help="VDS in V, with --lookup (0.6)")
    tables.add_argument("--temp", type=float, default=27.0, help="temperature in C, with --lookup (27)")

    reading = commands.add_parser("lesson", help='the stage of "Poles, zeros and the Miller effect" beside its figures')
    reading.add_argument("--json", action="store_true", help="print the figures as JSON")
    reading.add_argument("--keep", help="keep the decks and ngspice run folders here")

    size = commands.add_parser("size", help="a sizing from the gm/ID tables, re-analysed")
    kinds = size.add_subparsers(dest="kind", required=True)
    common_source = kinds.add_parser("cs", help="an NMOS common-source stage with a resistor load")
    common_source.add_argument("--source-resistance", required=True, help="source resistance (100k)")
    common_source.add_argument("--load", required=True, help="load capacitance (50f)")
    common_source.add_argument("--gain", required=True, type=float, help="least gain")
    common_source.add_argument("--bandwidth", required=True, help="least bandwidth by the time-constant sum (10meg)")
    common_source.add_argument("--noise", help="most input-referred noise at 1 MHz, V/rtHz (10n)")
    common_source.add_argument("--corner", default="tt", choices=sorted(sizing.CORNERS))
    common_source.add_argument("--temp", default=27.0, type=float)
    common_source.add_argument("--tables", help="folder of the gm/ID tables (build/gmid)")
    common_source.add_argument("--keep", help="keep the ngspice run folder here")
    column = kinds.add_parser("colamp", help="the column amplifier's input devices and tail, around its drawn bias")
    column.add_argument("--cells", default="build/netlist/colamp.spice", help="the drawn colamp netlist")
    column.add_argument("--bench", default="build/bench/predict.spice", help="the amplify-phase bench")
    column.add_argument("--length", default=0.5, type=float, help="input device length in um (0.5)")
    column.add_argument("--ratio", type=int, help="recycling ratio (the drawn one)")
    column.add_argument("--settle", help="settling time (the specification's)")
    column.add_argument("--noise", help="input-referred noise, 1 kHz to 10 MHz (the specification's)")
    column.add_argument("--supply", help="supply current (the specification's)")
    column.add_argument("--margin", default=0.15, type=float, help="part of the settling time kept (0.15)")
    column.add_argument("--jobs", type=int, help="ngspice runs at once (2)")
    column.add_argument("--tables", help="folder of the gm/ID tables (build/gmid)")
    column.add_argument("--keep", help="keep the ngspice run folders here")

    arguments = parser.parse_args(argv)
    command = {"analyse": analyse_command, "paper": paper_command, "gmid": gmid_command,
               "lesson": lesson_command, "size": size_command}[arguments.command]
    return command(arguments)


def refuse(error):
    print(f"intoc: error: {error}", file=sys.stderr)
    return 2


def show(arguments, module, result):
    """A result as the module's JSON or its text."""
    if arguments.json:
        print(json.dumps(module.as_dict(result), indent=1))
    else:
        sys.stdout.write(module.text(result))


def analyse_command(arguments):
    """0 when intoc's network matches ngspice AC, 1 when it does not, 2 on an error."""
    try:
        plot = stage.plot_path(arguments.plot) if arguments.plot else None
        report = stage.analyse_stage(
            arguments.netlist, arguments.input, arguments.output, arguments.control,
            quantity(arguments.source_resistance, "--source-resistance", "ohm"),
            quantity(arguments.load, "--load", "f"),
            quantity(arguments.mid_band, "--mid-band", "hz"), arguments.keep)
        if plot:
            stage.write_plot(report, plot)
    except stage.ERRORS as error:
        return refuse(error)

    show(arguments, stage, report)
    if report.agreement["verdict"] != "match":
        print(f"intoc: {stage.agreement_line(report.agreement, 'the network')}", file=sys.stderr)
        return 1
    return 0


def paper_command(arguments):
    """0 when every figure is within the tolerance of the essay's, 1 on a miss, 2 on an error."""
    try:
        result = paper.run(arguments.deck, arguments.keep)
    except stage.ERRORS as error:
        return refuse(error)
    show(arguments, paper, result)
    return 1 if result.misses else 0


def lesson_command(arguments):
    """0 whatever the differences from the lesson, 2 on an error."""
    try:
        result = lesson.run(arguments.keep)
    except stage.ERRORS as error:
        return refuse(error)
    show(arguments, lesson, result)
    return 0


def gmid_command(arguments):
    """0 when the tables are built or the point is printed, 2 on an error."""
    try:
        if arguments.lookup:
            sys.stdout.write(point_text(arguments))
            return 0
        started = time.monotonic()

        def progress(path, seconds):
            table = lookup.load(*path.stem.split("_", 1), path.parent)
            if path.is_relative_to(Path.cwd()):
                path = path.relative_to(Path.cwd())
            print(f"{path}  {table.model} at {table.corner}: {len(table.lengths)} lengths, "
                  f"{len(table.temperatures)} temperatures, {len(table.drain_voltages)} VDS, "
                  f"{len(table.gate_voltages)} VGS, {seconds:.1f} s", flush=True)

        paths = gmid.build(arguments.kit, arguments.device, arguments.corner, arguments.folder,
                           arguments.jobs, progress)
        print(f"{len(paths)} tables in {time.monotonic() - started:.1f} s")
        return 0
    except (lookup.GmidError, *stage.ERRORS) as error:
        return refuse(error)


def point_text(arguments):
    device, corner = arguments.lookup
    gmid.library(arguments.kit)
    if device not in gmid.DEVICES:
        raise lookup.GmidError(f"unknown device {device}: the tables are of {', '.join(gmid.DEVICES)}")
    if arguments.length is None or (arguments.gm_id is None) == (arguments.vgs is None):
        raise lookup.GmidError("--lookup needs --length and one of --gm-id and --vgs")
    table = lookup.load(device, corner, arguments.folder)
    if table.kit != arguments.kit:
        raise lookup.GmidError(f"the {device} table at {corner} was built from {table.kit}, not {arguments.kit}")
    where = dict(length=arguments.length, vds=arguments.vds, temp=arguments.temp)
    if arguments.gm_id is not None:
        values = {name: table.lookup(name, arguments.gm_id, **where) for name in lookup.QUANTITIES}
        heading = f"gm/ID {arguments.gm_id:g} /V"
    else:
        values = {name: table.at_vgs(name, arguments.vgs, **where) for name in lookup.QUANTITIES}
        heading = f"VGS {arguments.vgs:g} V"
    least, greatest = table.range(**where)
    lines = [f"{table.model} at {corner}, {heading}, {lookup.place(**where)} "
             f"(gm/ID {least:.4g} to {greatest:.4g} /V)", ""]
    for name, value in values.items():
        unit, meaning = lookup.QUANTITIES[name]
        lines.append(f"{name:<11} {value:>12.5g} {unit:<10} {meaning}")
    return "\n".join(lines) + "\n"


def size_command(arguments):
    """0 when a sizing is found and re-analysed, 2 on an error."""
    try:
        if arguments.kind == "cs":
            table = lookup.load("nfet", arguments.corner, arguments.tables)
            size = sizing.size_common_source(
                table, quantity(arguments.source_resistance, "--source-resistance", "ohm"),
                quantity(arguments.load, "--load", "f"), arguments.gain,
                quantity(arguments.bandwidth, "--bandwidth", "hz"),
                quantity(arguments.noise, "--noise", "v"), arguments.temp)
            report = sizing.analyse_common_source(size, arguments.keep)
            text = sizing.stage_text(size, report)
        else:
            given = {name: quantity(getattr(arguments, name), f"--{name}", unit)
                     for name, unit in (("settle", "s"), ("noise", "v"), ("supply", "a"))}
            targets = colamp_sizing.ColampTargets(
                margin=arguments.margin, **{name: value for name, value in given.items() if value is not None})
            result = colamp_sizing.size_colamp(arguments.cells, arguments.bench, targets, arguments.length,
                                               arguments.ratio, arguments.jobs, arguments.keep, arguments.tables)
            text = colamp_sizing.colamp_text(result)
    except (sizing.SizingError, lookup.GmidError, *stage.ERRORS) as error:
        return refuse(error)
    sys.stdout.write(text)
    return 0


def quantity(text, option, unit):
    """A positive number with a scale suffix and, optionally, its unit (10k, 2p, 1meg, 10kohm)."""
    if text is None:
        return None
    match = netlist.NUMBER.fullmatch(text.strip().lower())
    if not match or match.group(3) not in ("", unit):
        raise netlist.NetlistError(f"{option} {text} is not a number in {unit}")
    value = netlist.si_value(match.group(1) + (match.group(2) or ""))
    if value <= 0:
        raise netlist.NetlistError(f"{option} {text} must be above zero")
    return value
