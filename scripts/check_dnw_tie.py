#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys

NET = "dnw"


def fail(message):
    print(f"check_dnw_tie: FAIL: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


# Index and sheet resistance of the deep n-well among the extractor's resistance classes.
def dnwell_class(tech):
    section = re.search(r"^extract\s*$(.*?)^end\s*$", read(tech), re.M | re.S)
    if not section:
        fail(f"no extract section in {tech}")
    # The default variant's classes come first; the other variants repeat them.
    classes = []
    for line in section.group(1).splitlines():
        fields = line.split()
        if fields and fields[0] in ("style", "variants") and classes:
            break
        if len(fields) >= 3 and fields[0] == "resist":
            classes.append((re.findall(r"\w+", fields[1]), fields[2]))
    found = [(index, value) for index, (layers, value) in enumerate(classes) if "dnwell" in layers]
    if len(found) != 1:
        fail(f"no single deep n-well resistance class in {tech}")
    return found[0]


# Name, model and other terminal of every device on the net dnw in the schematic's cell.
def expected_devices(schematic, cell):
    text = re.sub(r"\n\+", " ", read(schematic))
    body = re.search(rf"^\.subckt\s+{cell}\s+(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        fail(f"no .subckt {cell} in {schematic}")
    ports = body.group(1).splitlines()[0].split()
    wanted = []
    for line in body.group(1).splitlines()[1:]:
        fields = line.split(";")[0].split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        terminals = fields[1:fields.index(model)]
        if "res_" in model:
            terminals = terminals[:2]
        if NET in terminals:
            others = [net for net in terminals if net != NET]
            if len(others) != 1 or others[0] not in ports:
                fail(f"{fields[0]} in {schematic} does not join {NET} to one port")
            wanted.append((fields[0], model, others[0]))
    if not wanted:
        fail(f"no device on net {NET} in .subckt {cell} of {schematic}")
    return wanted


def extract(layout, work, magicrc):
    if shutil.which("magic") is None:
        fail("magic is not on the path")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    folder, name = os.path.split(os.path.abspath(layout))
    script = os.path.join(work, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(f"""crashbackups stop
drc off
addpath {{{folder}}}
load {{{os.path.splitext(name)[0]}}}
select top cell
expand
flatten flat
load flat
extract no capacitance
extract no coupling
extract no resistance
extract all
ext2spice lvs
ext2spice -o flat.spice
quit -noprompt
""")
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, "extract.tcl"], cwd=work,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        fail("magic took over 600 s")
    with open(os.path.join(work, "extract.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    for output in ("flat.ext", "flat.spice"):
        if not os.path.isfile(os.path.join(work, output)):
            fail(f"magic wrote no {output} (exit {run.returncode}); see {work}/extract.log")


def main():
    parser = argparse.ArgumentParser(description="Check that the deep n-well of a drawn cell is tied to its supply.")
    parser.add_argument("--layout", default="build/layout/core.mag")
    parser.add_argument("--schematic", default="circuits/core.sp")
    parser.add_argument("--cell", default="core")
    parser.add_argument("--work", default="build/layout/dnw_check")
    parser.add_argument("--port", help="a deep n-well tied straight to this port instead of through the net dnw")
    args = parser.parse_args()

    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic")
    magicrc, tech = os.path.join(kit, "sky130A.magicrc"), os.path.join(kit, "sky130A.tech")
    for path in (args.layout, args.schematic, magicrc, tech):
        if not os.path.isfile(path):
            fail(f"no file at {path}")

    wanted = [] if args.port else expected_devices(args.schematic, args.cell)
    index, value = dnwell_class(tech)
    extract(args.layout, args.work, magicrc)
    ext = read(os.path.join(args.work, "flat.ext"))
    header = re.search(r"^resistclasses\s+(.*)$", ext, re.M)
    if not header or header.group(1).split()[index:index + 1] != [value]:
        fail("flat.ext does not list the resistance classes of the kit's extract style")

    # DEEP N-WELL NODES
    # A node record is: node "name" R C x y type, then area and perimeter for each class.
    wells = []
    for line in ext.splitlines():
        if line.startswith("node "):
            fields = line.split()
            try:
                area = int(fields[7 + 2 * index])
            except (IndexError, ValueError):
                fail(f"unparsed node record in flat.ext: {line[:80]}")
            if area > 0:
                wells.append(fields[1].strip('"'))
    if not wells:
        fail(f"no deep n-well in {args.layout}")
    if args.port:
        loose = [well for well in wells if well != args.port]
        if loose:
            fail(f"deep n-well node(s) {', '.join(loose)} are not the port {args.port}; the tie to {args.port} is cut")
        print(f"check_dnw_tie: {len(wells)} deep n-well node(s) on the port {args.port}")
        return

    # DEVICES ON EACH WELL
    devices = []
    for line in read(os.path.join(args.work, "flat.spice")).splitlines():
        fields = line.split()
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
        if fields and fields[0].upper().startswith("X") and model:
            terminals = fields[1:fields.index(model)]
            devices.append((model, terminals[:2] if "res_" in model else terminals))
    missing = []
    for well in wells:
        for name, model, other in wanted:
            if not any(kind == model and well in terminals and other in terminals for kind, terminals in devices):
                missing.append(f"deep n-well node {well} lacks {name} ({model.replace('sky130_fd_pr__', '')} to {other})")
    if missing:
        fail("; ".join(missing) + f"; the tie to {NET} is cut")
    print(f"check_dnw_tie: {len(wells)} deep n-well node(s) on net {NET}, with "
          + ", ".join(f"{name} to {other}" for name, _, other in wanted))


if __name__ == "__main__":
    main()
