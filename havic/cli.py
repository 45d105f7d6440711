import argparse

from havic.blocks import block, composer, core, picture
from havic.checks import check_layout
from havic.compiler import build
from havic.rules import antenna, measure
from havic.sizing import crosscheck, engine, scales, tables, window


def main(argv=None):
    parser = argparse.ArgumentParser(prog="havic")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write the GDS and netlist of each design")
    make.add_argument("designs", nargs="+")
    make.add_argument("--out", default="build")
    write = commands.add_parser(
        "netlist", help="write the netlist of each block file, its primitives included")
    write.add_argument("blocks", nargs="+")
    write.add_argument("--out", default="build/netlist")
    compose = commands.add_parser(
        "compose", help="place each block's built arrays and join them into the block's GDS")
    compose.add_argument("blocks", nargs="+")
    compose.add_argument("--build", default="build")
    arrays = commands.add_parser(
        "core-arrays", help="write the design files of the op-amp core's arrays")
    arrays.add_argument("design", nargs="?", default="designs/miller_opamp.toml")
    arrays.add_argument("--out", default="designs")
    draw = commands.add_parser("picture", help="draw a built cell's layout into a PNG")
    draw.add_argument("cell")
    draw.add_argument("--gds", help="default build/gds/CELL.gds")
    draw.add_argument("--out", required=True)
    check = commands.add_parser(
        "check-layout", help="centroid and guard-ring checks on the built cells and blocks")
    check.add_argument("designs", nargs="+", help="design files and block files")
    check.add_argument("--build", default="build")
    check.add_argument("--jobs", type=int, default=2)
    rules = commands.add_parser(
        "rules", help="LU.b and wide-metal spacing measured on the built cells and blocks")
    rules.add_argument("designs", nargs="+", help="design files and block files")
    rules.add_argument("--build", default="build")
    antennas = commands.add_parser(
        "antenna", help="the kit's antenna deck on every signed-off cell with a layout")
    antennas.add_argument("config", help="sign-off configuration that lists the cells")
    antennas.add_argument("--out", default="build/antenna")
    antennas.add_argument("--jobs", type=int, default=2)
    sweep = commands.add_parser(
        "tables", help="sweep the kit's MOS devices in ngspice and write the sizing tables")
    sweep.add_argument("--out", default="build/tables")
    sweep.add_argument("--jobs", type=int, default=2)
    size = commands.add_parser(
        "size", help="size the Miller op-amp from the device tables and write its design file")
    size.add_argument("--tables", default="build/tables")
    size.add_argument("--targets", default=str(engine.TARGETS))
    size.add_argument("--out", default="designs/miller_opamp.toml")
    compare = commands.add_parser(
        "crosscheck", help="compare the sizing engine with ngspice at tt and its worst points")
    compare.add_argument("--design", default="designs/miller_opamp.toml")
    compare.add_argument("--tables", default="build/tables")
    compare.add_argument("--targets", default=str(engine.TARGETS))
    compare.add_argument("--out", default="build/crosscheck")
    compare.add_argument("--reference",
                         help="simulated figures of an earlier run, in place of simulating")
    compare.add_argument("--corners", action="store_true",
                         help="the loop and step benches at all 21 points, outside CI")
    compare.add_argument("--jobs", type=int, default=2)
    bounds = commands.add_parser(
        "window", help="the reference current's window from the sized op-amp's budget")
    bounds.add_argument("--design", default="designs/miller_opamp.toml")
    bounds.add_argument("--tables", default="build/tables")
    bounds.add_argument("--targets", default=str(engine.TARGETS))
    scale = commands.add_parser(
        "scales", help="the bias scales of M5 and M7 from the bias bench at every corner")
    scale.add_argument("--out", default=str(scales.SCALES))
    scale.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.command == "window":
        return window.run(args.design, args.tables, args.targets)
    if args.command == "scales":
        return scales.run(args.out, args.jobs)
    if args.command == "compose":
        return composer.run(args.blocks, args.build, core.load_layout)
    if args.command == "core-arrays":
        return core.write_arrays(args.design, args.out)
    if args.command == "picture":
        return picture.run(args.gds or f"build/gds/{args.cell}.gds", args.cell, args.out)
    if args.command == "netlist":
        return block.run(args.blocks, args.out, core.load)
    if args.command == "size":
        return engine.run(args.tables, args.targets, args.out)
    if args.command == "crosscheck":
        return crosscheck.run(args.design, args.tables, args.targets, args.out, args.reference,
                              corners=args.corners, jobs=args.jobs)
    if args.command == "check-layout":
        return check_layout.run(args.designs, args.build, args.jobs)
    if args.command == "tables":
        return tables.run(args.out, args.jobs)
    if args.command == "rules":
        return measure.run(args.designs, args.build)
    if args.command == "antenna":
        return antenna.run(args.config, args.out, args.jobs)
    return build.run(args.designs, args.out)
