import functools
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import streams  # noqa: E402

PERIOD = 2.5e-9
CLOCK_DELAY = 1.0e-9
# THERM and RST_N change 1 ns after the source edge, the latest launch that the sequencer's
# flow allows. Under reset SEL is THERM itself, which must then reach the drivers before
# their next edge
THERM_OFFSET = 1.0e-9
SETTLED = 2.25e-9
LATENCY = 2
UNIT = 125e-6
CELLS = 17
SLOT = 16
RELEASE_TO_SLOT0 = 15


class Environment:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            "set ngbehavior=hsa\n")


def edge_time(edge):
    return CLOCK_DELAY + edge * PERIOD


def ngspice(env, deck, name):
    (env.folder / f"{name}.spice").write_text(deck)
    log = env.folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=env.folder,
                              stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode or "Error" in text or "error:" in text.lower():
        raise SystemExit(f"ngspice failed on {name}.spice, see {log}")
    return text


def bias_point(env):
    text = ngspice(env, f"""bias point
.include {env.header}
.include {env.netlist}
vdd vdd 0 {{vdd}}
ib ibias 0 25u
xb vdd 0 ibias vbc vgref cal 0 0 steer_bias
.control
tran 1n 200n
let vg = v(vgref)[length(v(vgref))-1]
echo "vgref $&vg"
.endc
.end
""", "bias")
    for line in text.splitlines():
        if line.startswith("vgref "):
            return float(line.split()[1])
    raise SystemExit("bias run printed no VGREF")


@functools.lru_cache(maxsize=None)
def _holds_array(netlist):
    text = Path(netlist).read_text()
    return re.search(r"^\s*\.subckt\s+steer_array\b", text, re.IGNORECASE | re.MULTILINE) is not None


def array_drawn(env):
    """Whether the configured cells hold the extracted array, whose inner nets are flat."""
    return _holds_array(env.netlist)


def array_net(env, cell, net):
    """Name of a cell's inner net inside steer_array (xc3.g, or xc3_g once extracted)."""
    return f"xc{cell}_{net}" if array_drawn(env) else f"xc{cell}.{net}"


def array_include(env):
    return "" if array_drawn(env) else f".include {ROOT}/spice/steer_array.spice"


def bus(name):
    return " ".join(f"{name}{cell}" for cell in range(CELLS))


def therm_codes(codes, release):
    """THERM by source edge for codes given by edge at the drivers.

    Under reset SEL is THERM itself, one edge sooner than in service. The sequencer takes
    SEL from its registers two edges after `release`, so the value of THERM after edge
    release + 1 reaches the drivers on two edges, and edge release + 2 carries the code of
    edge release + 3.
    """
    therm = []
    for edge in range(len(codes) - 1):
        ahead = LATENCY - 1 if edge <= release else LATENCY
        if edge + ahead >= len(codes):
            break
        therm.append(codes[edge + ahead])
    return therm


def whole_circuit(env, codes, release, vectors, name, tmax, ramp=None):
    """Runs the whole circuit on a stream of codes given by edge at the drivers.

    RST_N is released so that `release` is the first edge that sees it high. With `ramp` the
    supply rises from 0 V and the run starts with no operating point and no initial state.
    """
    therm = env.folder / f"{name}.therm"
    streams.write_dsource(therm, therm_codes(codes, release), CLOCK_DELAY, PERIOD,
                          THERM_OFFSET)
    first = " ".join(["1s"] * codes[0] + ["0s"] * (CELLS - 1 - codes[0]))
    therm.write_text(f"0 {first}\n" + therm.read_text())

    if ramp:
        supply, sink = power_up(ramp)
        tree_supply = f"vtree vtree 0 pwl(0 0 {ramp:.4e} {{vdd}})"
        start = ""
    else:
        supply, sink = "vdd vdd 0 {vdd}\nib ibias 0 25u\ncib ibias 0 1p", ""
        tree_supply = "vtree vtree 0 {vdd}"
        start = f".ic {start_state(env)}"
    release_time = edge_time(release - 1) + THERM_OFFSET
    stop = edge_time(len(codes) - 1) + PERIOD
    probes = " ".join(vectors)
    # without the compiled sequencer ngspice only warns and runs on with no logic
    vvp = ROOT / "build" / "seq" / "steer_seq.vvp"
    if not vvp.is_file():
        raise SystemExit(f"missing {vvp}: run make seq first")
    cosim = (ROOT / "bench" / "steer_seq_cosim.spice").read_text()
    (env.folder / "steer_seq_cosim.spice").write_text(cosim.replace("$ROOT", str(ROOT)))
    ngspice(env, f"""{name} whole circuit
.include {env.header}
.include {env.netlist}
{array_include(env)}
.include {ROOT}/spice/steer_top.spice
.include steer_seq_cosim.spice

* supply, bias current and clock through their source impedances
{supply}
rclk clksrc clk 50
vclk clksrc 0 pulse(0 {{vdd}} {CLOCK_DELAY - 25e-12:.4e} 50p 50p 1.2n {PERIOD:.4e})
* RST_N falls just after time zero, because the logic takes a reset only on an edge
rrst rstsrc rst_n 1k
vrst rstsrc 0 pwl(0 {{vdd}} 10p {{vdd}} 60p 0 {release_time:.4e} 0 {release_time + 50e-12:.4e} {{vdd}})

* stream and sequencer
atherm [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15] therm
.model therm d_source(input_file="{therm.name}")
xseq vdd 0 clkseq rst_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ {bus("sel")}
+ {bus("off")}
+ {bus("calen")}
+ {bus("samp")}
+ preset precal steer_seq_cosim

* the IP and the bench capacitance
xtop vdd 0 ibias clk outp outn
+ {bus("sel")}
+ {bus("off")}
+ {bus("calen")}
+ {bus("samp")}
+ preset precal steer_top
cbp outp 0 1p
cbn outn 0 1p
{sink}

* the sequencer's clock tree ahead of its logic, on a supply of its own because the
* sequencer's power is counted from its synthesised netlist, and after the IP, so that a
* mismatch sample draws the array's devices as in the decks of the array alone
{tree_supply}
xtree0 clk 0 0 vtree vtree tree0 sky130_fd_sc_hd__clkbuf_4
xtree1 tree0 0 0 vtree vtree clkseq sky130_fd_sc_hd__clkbuf_8
ctree clkseq 0 100f
.options klu
{start}
.control
save {probes}
tran 20p {stop:.4e} 0 {tmax:.4e}{" uic" if ramp else ""}
set wr_singlescale
set wr_vecnames
wrdata {name}.wave {probes}
.endc
.end
""", name)
    return env.folder / f"{name}.wave"


def start_state(env):
    """Hold nodes at VGREF, and every driver's state as after reset with code 0, so that no
    cell starts with its drain floating at VDD."""
    vgref = bias_point(env)
    holds = [f"v(xtop.xarr.{array_net(env, cell, 'g')})={vgref:.6f}" for cell in range(CELLS)]
    for cell in range(CELLS):
        off = int(cell == CELLS - 1)
        inner = {"dm": 0, "dmb": 1, "dmt": 0, "dt": 0, "ds": 1,
                 "om": off, "omb": 1 - off, "os": 1 - off, "oq": off}
        holds += [f"v(xtop.xd{cell}.{node})={{vdd*{level}}}" for node, level in inner.items()]
        holds += [f"v(xtop.dp{cell})={{vdd*1}}", f"v(xtop.dn{cell})={{vdd*{off}}}"]
    return " ".join(holds)


def power_up(ramp):
    """Supply from 0 V in `ramp`, and IBIAS sunk by a kit mirror whose diode takes a current
    that follows the supply; unlike an ideal sink, the mirror cannot pull IBIAS below VSS.

    Returns the sources and the mirror apart, because the mirror's devices follow the IP's in
    a deck so that they draw no mismatch of the IP's.
    """
    sources = f"""vdd vdd 0 dc {{vdd}} pwl(0 0 {ramp:.4e} {{vdd}})
iref 0 mirror dc 25u pwl(0 0 {ramp:.4e} 25u)"""
    return sources, """xmd mirror mirror 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmo ibias mirror 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
rib ibias 0 10meg
cib ibias 0 0.2p"""


def print_cpu():
    """CPU time of the simulations this bench ran, as a figure of its own."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
