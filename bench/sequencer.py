import json
import math
import os
import re
import subprocess
from pathlib import Path

import whole
from whole import ROOT
from model import netlist

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_NETLIST = KIT / "spice" / "sky130_fd_sc_hd.spice"
FLOW_CONFIG = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd" / "config.mk"
PREFIX = "sky130_fd_sc_hd__"
POWER_PINS = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}

# clock tree as the routed flow would build it: a clkbuf_8 trunk into clkbuf_4 leaves
LEAF_SINKS = 14
TRUNK_WIRE = 30e-15
LEAF_WIRE = 20e-15

# input capacitance behind each kit buffer of steer_top, from the gate area of the devices it
# drives at about 8.5 fF/um2 plus 0.5 fF/um of overlap, and the junctions of the driver's
# input transmission gates with the latch gates behind them
DRIVER_D = 7e-15
DRIVER_OFF = 7e-15
CELL_CALEN = 17e-15
CELL_SAMP = 33e-15
BIAS_PRESET = 72e-15
BIAS_PRECAL = 36e-15
DRIVER_CLOCK = 18e-15

OUTPUTS = {"sel": ("sky130_fd_sc_hd__buf_2", DRIVER_D), "off": ("sky130_fd_sc_hd__buf_2", DRIVER_OFF),
           "calen": ("sky130_fd_sc_hd__buf_1", CELL_CALEN), "samp": ("sky130_fd_sc_hd__buf_1", CELL_SAMP)}
CONTROLS = {"preset": ("sky130_fd_sc_hd__buf_4", BIAS_PRESET),
            "precal": ("sky130_fd_sc_hd__buf_1", BIAS_PRECAL)}


def dont_use():
    """Cells that the stock OpenROAD flow keeps out of sky130hd designs."""
    text = FLOW_CONFIG.read_text()
    match = re.search(r"DONT_USE_CELLS\s*\+?=((?:.*\\\n)*.*)", text)
    cells = re.findall(rf"{PREFIX}\w+", match[1]) if match else []
    if not cells:
        raise SystemExit(f"no DONT_USE_CELLS in {FLOW_CONFIG}")
    return cells


def synthesise(folder):
    """steer_seq on the kit's cells as yosys JSON."""
    excluded = " ".join(f"-dont_use {cell}" for cell in dont_use())
    script = f"""read_liberty -lib {LIBERTY}
read_verilog -sv {ROOT / "rtl" / "steer_seq.sv"}
hierarchy -check -top steer_seq
synth -top steer_seq -flatten
dfflibmap -liberty {LIBERTY} {excluded}
opt
abc -liberty {LIBERTY} -D {whole.PERIOD * 1e12:.0f} {excluded}
opt_clean -purge
setundef -zero
check -assert
stat -liberty {LIBERTY}
write_json steer_seq.json
"""
    (folder / "synth.ys").write_text(script)
    done = subprocess.run(["yosys", "-q", "-l", "synth.log", "synth.ys"], cwd=folder,
                          stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    if done.returncode:
        raise SystemExit(f"yosys failed, see {folder / 'synth.log'}")
    return json.loads((folder / "steer_seq.json").read_text())["modules"]["steer_seq"]


def kit_cells(names):
    """Definitions of the named kit cells, with their pins in order."""
    wanted, definitions, pins, inside = set(names), {}, {}, None
    for line in netlist.logical_lines(KIT_NETLIST.read_text(), KIT_NETLIST):
        words = line.text.split()
        if words[0].lower() == ".subckt" and words[1] in wanted:
            inside = words[1]
            pins[inside] = words[2:]
            definitions[inside] = [line.text]
        elif inside:
            definitions[inside].append(line.text)
            if words[0].lower() == ".ends":
                inside = None
    missing = wanted - set(definitions)
    if missing:
        raise SystemExit(f"no SPICE netlist in {KIT_NETLIST} for {', '.join(sorted(missing))}")
    return "\n".join("\n".join(lines) for lines in definitions.values()) + "\n", pins


def port_names(module):
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            names[bit] = f"{port}{index}" if len(bits) > 1 else port
    return names


def write_netlist(module, folder):
    """The synthesised sequencer with its clock tree as a subcircuit of kit cells."""
    names = port_names(module)
    clock = module["ports"]["clk"]["bits"][0]
    cells = list(module["cells"].values())
    flops = [index for index, cell in enumerate(cells) if "CLK" in cell["connections"]]
    if any(cells[index]["connections"]["CLK"] != [clock] for index in flops):
        raise SystemExit("a clock pin of the synthesised sequencer is not on clk")
    leaf = {index: f"ckleaf{order // LEAF_SINKS}" for order, index in enumerate(flops)}
    leaves = math.ceil(len(flops) / LEAF_SINKS)

    def net(bit, index):
        if bit == "0":
            return "VSS"
        if bit == "1":
            return "VDD"
        if bit == clock:
            return leaf[index]
        return names.get(bit, f"n{bit}")

    types = sorted({cell["type"] for cell in cells})
    buffers = [buffer for buffer, _ in list(OUTPUTS.values()) + list(CONTROLS.values())]
    definitions, pins = kit_cells(types + ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_8"]
                                  + buffers)
    lines = []
    for index, cell in enumerate(cells):
        nodes = []
        for pin in pins[cell["type"]]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0], index))
            else:
                raise SystemExit(f"pin {pin} of {cell['type']} is not connected")
        lines.append(f"x{index} {' '.join(nodes)} {cell['type']}")

    # clock tree
    tree = [f"xtrunk clk VSS VSS VDD VDD cktrunk {PREFIX}clkbuf_8", f"cwtrunk cktrunk VSS {TRUNK_WIRE:.3g}"]
    for leaf in range(leaves):
        tree += [f"xleaf{leaf} cktrunk VSS VSS VDD VDD ckleaf{leaf} {PREFIX}clkbuf_4",
                 f"cwleaf{leaf} ckleaf{leaf} VSS {LEAF_WIRE:.3g}"]

    ports = ["VDD", "VSS"] + [names[bit] for info in module["ports"].values() for bit in info["bits"]]
    text = "\n".join([f".subckt steer_seq_gates {' '.join(ports)}", *tree, *lines, ".ends", ""])
    (folder / "steer_seq_gates.spice").write_text(text)
    (folder / "steer_seq_cells.spice").write_text(definitions)
    return ports, len(flops), leaves


def therm_sources(path, edge=100e-12):
    """THERM from the whole-circuit run's d_source file as sources with 100 ps edges.

    Sources, not a d_source and bridges, because an XSPICE device anywhere in the deck makes
    ngspice cut trtol to 1, which doubles the run here."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 17 for row in rows):
        raise SystemExit(f"{path} is not 16 bits a line")
    volts = {"0": "0", "1": "{vdd}"}
    sources = []
    for bit in range(16):
        points, level = [], None
        for row in rows:
            time, state = float(row[0]), row[bit + 1][0]
            if state not in volts:
                raise SystemExit(f"{path}: state {row[bit + 1]} at {time:g} s")
            if level is None:
                points.append(f"0 {volts[state]}")
            elif state != level:
                points += [f"{time:.4e} {volts[level]}", f"{time + edge:.4e} {volts[state]}"]
            level = state
        sources.append(f"vtherm{bit} therm{bit} 0 pwl({' '.join(points)})")
    return "\n".join(sources)


def run(env, edges, release, therm, tmax):
    """The synthesised sequencer alone on the stream of the whole-circuit run, on a supply
    of its own (vseq). The clock chain of steer_top and the kit buffers on the outputs are on
    vdd, because the whole-circuit run counts them."""
    if not therm.is_file():
        raise SystemExit(f"missing {therm}, which the whole-circuit run writes")
    module = synthesise(env.folder)
    ports, flops, leaves = write_netlist(module, env.folder)

    buffers = []
    for port, (buffer, load) in list(OUTPUTS.items()) + list(CONTROLS.items()):
        for name in [name for name in ports if re.fullmatch(rf"{port}\d*", name)]:
            buffers += [f"xb{name} {name} 0 0 vdd vdd l{name} {buffer}",
                        f"cl{name} l{name} 0 {load:.3g}"]
    nodes = " ".join(ports[2:])
    release_time = whole.edge_time(release - 1) + whole.THERM_OFFSET
    stop = whole.edge_time(edges - 1) + whole.PERIOD
    buffers = "\n".join(buffers)

    whole.ngspice(env, f"""sequencer on the kit's cells
.include {env.header}
.include steer_seq_cells.spice
.include steer_seq_gates.spice

* supplies, the sequencer's own and that of steer_top
vseq vseq 0 {{vdd}}
vdd vdd 0 {{vdd}}

* clock as in steer_top, CLKD loaded by its wire and the drivers; the sequencer's tree
* takes CLK itself
rclk clksrc clk 50
vclk clksrc 0 pulse(0 {{vdd}} {whole.CLOCK_DELAY - 25e-12:.4e} 50p 50p 1.2n {whole.PERIOD:.4e})
xck0 clk 0 0 vdd vdd ck0 sky130_fd_sc_hd__clkbuf_4
xck1 ck0 0 0 vdd vdd clkd sky130_fd_sc_hd__clkbuf_8
cwck clkd 0 100f
cdck clkd 0 {whole.CELLS * DRIVER_CLOCK:.3g}

* reset and stream as in the whole-circuit run
rrst rstsrc rst_n 1k
vrst rstsrc 0 pwl(0 {{vdd}} 10p {{vdd}} 60p 0 {release_time:.4e} 0 {release_time + 50e-12:.4e} {{vdd}})
{therm_sources(therm)}

* sequencer, {flops} flops and {leaves} clock leaves
xseq vseq 0 {nodes} steer_seq_gates

* kit buffers of steer_top and what they drive
{buffers}
.options klu

.control
save i(vseq) v(clkd)
tran 20p {stop:.4e} 0 {tmax:.4e}
rusage
set wr_singlescale
set wr_vecnames
wrdata sequencer.wave i(vseq) v(clkd)
.endc
.end
""", "sequencer")
    return env.folder / "sequencer.wave"
