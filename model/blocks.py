# ----------------------------------------------------------------------------
# blocks.py    Block simulations that give the model its parameters
# ----------------------------------------------------------------------------
"""Decks that the model writes and runs at one corner and supply.

Each includes the corner's header and the bench's cells, and the core is
always the extracted one that signoff puts in the cell netlist.
"""

import sys
from pathlib import Path

import numpy as np

from model import spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import gen_core  # noqa: E402
import measure   # noqa: E402
import preload   # noqa: E402

COLUMN = 15
ROWS = 16
COLUMNS = 16
TAPS = {1: "RRWL_SHORT", 0: "RRWL_LONG"}
GROUP_OF_TAP = {"RRWL_SHORT": "SHORT", "RRWL_LONG": "LONG"}
SWEEP_STEP_V = 0.005
COPIES = 100
TIMING_PERIOD_NS = 5.0
WORD = measure.FARROW_WORD


class Context:
    """Header, netlist and folder of one model run at one supply."""

    def __init__(self, header_text, netlist_path, folder, vdd):
        self.header_text = header_text
        self.netlist_path = Path(netlist_path)
        self.folder = Path(folder)
        self.vdd = vdd
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header.spice"
        self.header.write_text(spice.header_at(header_text, vdd=vdd))

    def mismatch_header(self, seed):
        path = self.folder / f"header_mismatch_{seed}.spice"
        path.write_text(spice.header_at(self.header_text, vdd=self.vdd, mismatch_seed=seed))
        return path


def groups_subcircuit():
    """The core's replica groups as the generator writes them, in a subcircuit of their own."""
    bitlines = {wordline: f"RRBL_{GROUP_OF_TAP[wordline]}" for _, wordline, _, _ in gen_core.GROUPS}
    gates = {wordline: wordline for _, wordline, _, _ in gen_core.GROUPS}
    lines = [".subckt model_groups RRBL_SHORT RRBL_LONG RRWL_SHORT RRWL_LONG VDDP VSS"]
    lines += gen_core.group_devices(bitlines, gates, notes=False)
    lines.append(".ends model_groups")
    return "\n".join(line for line in lines if line.strip()) + "\n"


# ============================================================================
# Currents against the bitline, and trips
# ============================================================================

def curves_deck(context, netlist):
    v = context.vdd
    return f"""model curves: currents against the bitline voltage, sense and detector trips
.include {context.header}
.include {netlist}
{groups_subcircuit()}
VDD     vdd  0 {v}
VSWEEP  sweep 0 0

* read stack of a cell holding 1, its write port holding it there
VCELL   sweep rbl_cell 0
XCELL   vdd 0 vdd rbl_cell vdd vdd 0 lvr_bitcell

* unselected cell holding 1
VLEAK   sweep rbl_leak 0
XLEAK   vdd 0 vdd rbl_leak 0 vdd 0 lvr_bitcell

* precharge off, keeper and sense
VKEEP   sweep rbl_keep 0
XKEEP   rbl_keep vdd so vdd 0 lvr_precharge

* replica groups with their wordlines high
VSHORT  sweep rbl_short 0
VLONG   sweep rbl_long 0
XGROUPS rbl_short rbl_long vdd vdd vdd 0 model_groups

* detector, wordlines off
XDET    0 vdd sweep rrwl_short rrwl_long tap vdd 0 lvr_replica

.control
set wr_singlescale
set wr_vecnames
dc vsweep 0 {v} {SWEEP_STEP_V}
wrdata curves.txt i(vcell) i(vleak) i(vkeep) i(vshort) i(vlong) v(so) v(tap)
.endc
.end
"""


def first_crossing(x, y, level):
    """x where y first falls through level, y read along rising x from above."""
    for index in range(1, len(x)):
        if (y[index - 1] - level) * (y[index] - level) <= 0 and y[index - 1] != y[index]:
            share = (level - y[index - 1]) / (y[index] - y[index - 1])
            return x[index - 1] + share * (x[index] - x[index - 1])
    raise spice.SpiceError(f"no crossing of {level:.4g}")


def curves(context, netlist):
    spice.run(context.folder, "curves", curves_deck(context, netlist))
    table = spice.read_table(context.folder / "curves.txt",
                             ["i(vcell)", "i(vleak)", "i(vkeep)", "i(vshort)", "i(vlong)", "v(so)", "v(tap)"])
    volts = np.array(table["scale"])
    if abs(volts[-1] - context.vdd) > SWEEP_STEP_V or abs(volts[0]) > 1e-9:
        raise spice.SpiceError(f"sweep ran from {volts[0]} to {volts[-1]} V, not 0 to {context.vdd} V")
    result = {
        "volts": volts,
        "cell": np.array(table["i(vcell)"]),
        "leak": np.array(table["i(vleak)"]),
        "keeper": -np.array(table["i(vkeep)"]),
        "SHORT": np.array(table["i(vshort)"]),
        "LONG": np.array(table["i(vlong)"]),
        "sense_trip": first_crossing(volts, table["v(so)"], context.vdd / 2),
        "detector_trip": first_crossing(volts, table["v(tap)"], context.vdd / 2),
    }
    top = len(volts) // 2
    if result["cell"][-1] <= 0 or result["SHORT"][-1] <= 0 or result["LONG"][-1] <= 0:
        raise spice.SpiceError("read currents are not sinks: check the source signs")
    if result["keeper"][top] < 0:
        raise spice.SpiceError("keeper sinks current from a high bitline")
    return result


# ============================================================================
# Mismatch spread
# ============================================================================

def spread_deck(header, netlist, vdd, copies):
    bias = 0.75 * vdd
    lines = [
        "model spread: copies of the read stack, groups, leakage and trips, mismatch",
        f".include {header}",
        f".include {netlist}",
        groups_subcircuit(),
        ".subckt model_copy VDD BIAS VSS",
        "VC     BIAS rbl_c 0",
        "XCELL  VDD VSS VDD rbl_c VDD VDD VSS lvr_bitcell",
        "VL     VDD rbl_l 0",
        "XLEAK  VDD VSS VDD rbl_l VSS VDD VSS lvr_bitcell",
        "VS     BIAS rbl_s 0",
        "VG     BIAS rbl_g 0",
        "XGROUPS rbl_s rbl_g VDD VDD VDD VSS model_groups",
        "XTRIP  trip VDD trip VDD VSS lvr_precharge",
        "XDET   VSS VDD det rrwl_s rrwl_l det VDD VSS lvr_replica",
        ".ends model_copy",
        f"VDD vdd 0 {vdd}",
        f"VBIAS bias 0 {bias:.6g}",
    ]
    lines += [f"XC{copy} vdd bias 0 model_copy" for copy in range(1, copies + 1)]
    lines += [".control", "op"]
    for copy in range(1, copies + 1):
        for name, vector in (("cell", f"i(v.xc{copy}.vc)"), ("leak", f"i(v.xc{copy}.vl)"),
                             ("short", f"i(v.xc{copy}.vs)"), ("long", f"i(v.xc{copy}.vg)"),
                             ("sense", f"v(xc{copy}.trip)"), ("detector", f"v(xc{copy}.det)")):
            lines.append(f"let {name}_{copy} = {vector}")
            lines.append(f'echo "{name}_{copy} = $&{name}_{copy}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sample_sigma(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 3:
        raise spice.SpiceError("too few samples for a sigma")
    return float(np.std(values, ddof=1))


def spread(context, netlist, seed, copies=COPIES):
    """Relative sigmas of the currents, and trip sigmas in volts, from one mismatch run."""
    header = context.mismatch_header(seed)
    log = spice.run(context.folder, "spread", spread_deck(header, netlist, context.vdd, copies))
    names = [f"{kind}_{copy}" for kind in ("cell", "leak", "short", "long", "sense", "detector")
             for copy in range(1, copies + 1)]
    values = spice.figures(log, names)
    series = {kind: np.array([values[f"{kind}_{copy}"] for copy in range(1, copies + 1)])
              for kind in ("cell", "leak", "short", "long", "sense", "detector")}
    result = {"copies": copies, "seed": seed}
    for kind in ("cell", "leak", "short", "long"):
        mean = float(np.mean(series[kind]))
        if mean <= 0:
            raise spice.SpiceError(f"mean {kind} current is not a sink")
        result[f"sigma_{kind}"] = sample_sigma(series[kind]) / mean
    for kind in ("sense", "detector"):
        result[f"sigma_{kind}"] = sample_sigma(series[kind])
        result[f"mean_{kind}"] = float(np.mean(series[kind]))
    return result


# ============================================================================
# Bitline capacitance
# ============================================================================

RAMP_NS = (0.2, 1.2, 1.4, 2.4, 2.6)


def capacitance_deck(context, devices_netlist, ports):
    """The core without its wiring capacitors, RBL15 and RRBL ramped from VDD to VDD/2 and back."""
    v = context.vdd
    t1, t2, t3, t4, t5 = RAMP_NS
    ramp = f"pwl(0 {v} {t1}n {v} {t2}n {v/2:.6g} {t3}n {v/2:.6g} {t4}n {v} {t5}n {v})"
    tie = []
    for port in ports:
        if port == f"RBL{COLUMN}":
            tie.append("rbl")
        elif port == "RRBL":
            tie.append("rrbl")
        elif port in ("VDD", "VDDP", "PRE_N") or port.startswith("RBL"):
            tie.append("vdd")
        elif port.startswith("SO"):
            tie.append(port.lower())
        else:
            tie.append("0")
    return f"""model capacitance: devices on RBL{COLUMN} and RRBL of the extracted core
.include {context.header}
.include {devices_netlist}
VDD   vdd  0 {v}
VRAMP ramp 0 {ramp}
VRBL  ramp rbl  0
VRRBL ramp rrbl 0
XCORE {' '.join(tie)} lvr_core

* detector and the header's input on the replica bitline
XDET  0 vdd rrbl rrwl_s rrwl_l tap vdd 0 lvr_replica
XRRBLN 0    rrbl 0    0    sg13_lv_nmos w=0.30u l=0.13u ng=1
XRRBLP vdd  rrbl vdd  vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1

.tran 5p {t5}n 0 20p
.control
run
meas tran q_rbl_down  integ i(vrbl)  from={t1}n to={t2}n
meas tran q_rbl_up    integ i(vrbl)  from={t3}n to={t4}n
meas tran q_rrbl_down integ i(vrrbl) from={t1}n to={t2}n
meas tran q_rrbl_up   integ i(vrrbl) from={t3}n to={t4}n
let c_rbl_device  = (q_rbl_up - q_rbl_down)/{v:.6g}
let c_rrbl_device = (q_rrbl_up - q_rrbl_down)/{v:.6g}
echo "c_rbl_device = $&c_rbl_device"
echo "c_rrbl_device = $&c_rrbl_device"
.endc
.end
"""


def capacitance(context, netlist):
    """Bitline capacitances: wiring read from the extracted core, devices simulated."""
    text = Path(netlist).read_text()
    wires = spice.net_capacitance(text, "lvr_core", [f"RBL{COLUMN}", "RRBL"])
    devices_netlist = context.folder / "cells_devices.spice"
    devices_netlist.write_text(spice.without_capacitors(text, "lvr_core"))
    ports = spice.subcircuit_lines(text, "lvr_core")[0].split()[2:]
    log = spice.run(context.folder, "capacitance", capacitance_deck(context, devices_netlist, ports))
    values = spice.figures(log, ["c_rbl_device", "c_rrbl_device"])
    result = {
        "rbl_wire": wires[f"RBL{COLUMN}"], "rrbl_wire": wires["RRBL"],
        "rbl_device": values["c_rbl_device"], "rrbl_device": values["c_rrbl_device"],
    }
    for name in ("rbl", "rrbl"):
        if not 0 < result[f"{name}_device"] < 100e-15:
            raise spice.SpiceError(f"device capacitance of {name} out of range: {result[f'{name}_device']}")
        result[name] = result[f"{name}_wire"] + result[f"{name}_device"]
    return result


# ============================================================================
# Delays around the replica discharge
# ============================================================================

def bits(word):
    return [word >> bit & 1 for bit in range(COLUMNS)]


def read_contents():
    """The farrow word in row 15, its inverse in row 0, leaking rows between."""
    contents = {row: measure.LEAK_WORD for row in range(1, ROWS - 1)}
    contents[0] = WORD ^ measure.ONES
    contents[ROWS - 1] = WORD
    return contents


def array_preloads():
    """Core .ic lines of read_contents, for decks that hold the core at their top."""
    return [line.replace("xdut.", "") for line in preload.ic_lines(read_contents())]


def read_port_nodes():
    """Read wordlines, and the core's nodes with the write port tied off."""
    rows = " ".join(f"rwl{row}" for row in range(ROWS))
    core = ("vdd vddp 0 " + " ".join(f"rbl{c}" for c in range(COLUMNS)) + " "
            + " ".join("0" for _ in range(2 * COLUMNS)) + " "
            + " ".join(f"so{c}" for c in range(COLUMNS)) + " " + rows + " "
            + " ".join("0" for _ in range(ROWS)) + " rrwl_short rrwl_long rrbl pre_n")
    return rows, core


def timing_deck(context, netlist):
    """Two reads of the extracted core: row 0 at SPEED=0, then row 15 at SPEED=1.

    The periphery of the read port is transistors as in the macro (clock
    driver, input latches, timing, replica, decoder, output registers),
    with the supplies from the bench instead of the header.  The write
    address and data latches are held, as the clock's load.  Row 15 holds
    the farrow word and row 0 its inverse, so every RD bit moves in the
    second read.  The inputs change t_H after the first edge, as in the
    macro benches.
    """
    v = context.vdd
    period = TIMING_PERIOD_NS
    first = 0.5
    second = first + period
    stop = second + 3.5
    edge = 0.05
    clock = " ".join(f"{t:.4g}n {level}" for t, level in (
        (0, 0), (first, 0), (first + edge, v), (first + period / 2, v), (first + period / 2 + edge, 0),
        (second, 0), (second + edge, v), (second + period / 2, v), (second + period / 2 + edge, 0)))
    step = f"pwl(0 0 {{{first:.4g}n+thold}} 0 {{{first + edge:.4g}n+thold}} {v})"

    preloads = array_preloads()
    rows, core = read_port_nodes()
    readouts = "\n".join(f"XRO{c} so{c} lclk iso pwrok rd{c} vddp vdd 0 lvr_readout\n"
                         f"XLRD{c} l_rd{c} rd{c} vdrv 0 sg13g2_buf_2\n"
                         f"CRD{c} rd{c} 0 10f" for c in range(COLUMNS))
    held = [f"wa_l{bit}" for bit in range(4)] + [f"wd_l{bit}" for bit in range(COLUMNS)]
    held_latches = "\n".join(f"XL{name.upper()} 0 ckl cklb {name} vddp 0 lvr_latch" for name in held)
    read_latches = "\n".join(f"XLRA{bit} ra{bit} ckl cklb ra_l{bit} vddp 0 lvr_latch" for bit in range(4))
    saves = (["clk", "rwl0", f"rwl{ROWS - 1}", "rrwl_short", "rrwl_long", "rrbl", "tap", "lclk",
              f"rbl{COLUMN}", f"so{COLUMN}", f"xro{COLUMN}.mb"] + [f"rd{c}" for c in range(COLUMNS)])
    vectors = " ".join(f"v({name})" for name in saves)
    return f"""model timing: read port around the extracted core, SPEED=0 then SPEED=1
.include {context.header}
.include {ROOT}/benches/contract.inc
.include {netlist}

VDD     vdd   0 {v}
VDDP    vddp  0 {v}
VDRV    vdrv  0 {v}

* stimulus through kit buffers
VCLK    s_clk   0 pwl({clock})
VRE     s_re    0 {v}
VRA     s_ra    0 {step}
VSPEED  s_speed 0 {step}
VPWROK  s_pwrok 0 {v}
VISO    s_iso   0 0
XBCLK   clk   s_clk   vdrv 0 sg13g2_buf_2
XBRE    re    s_re    vdrv 0 sg13g2_buf_2
XBRA3   ra3   s_ra    vdrv 0 sg13g2_buf_2
XBRA2   ra2   s_ra    vdrv 0 sg13g2_buf_2
XBRA1   ra1   s_ra    vdrv 0 sg13g2_buf_2
XBRA0   ra0   s_ra    vdrv 0 sg13g2_buf_2
XBSPEED speed s_speed vdrv 0 sg13g2_buf_2
XBPWROK pwrok s_pwrok vdrv 0 sg13g2_buf_2
XBISO   iso   s_iso   vdrv 0 sg13g2_buf_2
XBCLAMP clamp s_iso   vdrv 0 sg13g2_buf_2

* input latches
XCLOCK  clk ckl cklb cke vddp 0 lvr_clock
XCTRL   ckl pwrok re 0 speed re_l we_l speed_l vddp 0 lvr_ctrl
{read_latches}
{held_latches}

* read port
XTIMING cke re_l we_l tap pwrok rden wpulse pre_n lclk vddp 0 lvr_timing
XREPLICA rden speed_l rrbl rrwl_short rrwl_long tap vddp 0 lvr_replica
XRDEC   ra_l3 ra_l2 ra_l1 ra_l0 rden clamp {rows} vddp vdd 0 lvr_decoder
XCORE   {core} lvr_core
XRRBLN  0    rrbl 0    0    sg13_lv_nmos w=0.30u l=0.13u ng=1
XRRBLP  vddp rrbl vddp vddp sg13_lv_pmos w=0.60u l=0.13u ng=1
{readouts}

* awake, no window open, array preloaded
.ic v(re_l)=0 v(we_l)=0 v(rden)=0 v(wpulse)=0 v(xtiming.preoff)=0
{chr(10).join(preloads)}

.tran 5p {stop:.4g}n 0 50p
.save {vectors}
.control
set wr_singlescale
set wr_vecnames
run
linearize
wrdata timing.txt {vectors}
.endc
.end
"""


def crossing_after(waves, name, level, edge, start, stop=None):
    found = waves.crossings(name, level, edge, start, stop)
    if not found:
        raise spice.SpiceError(f"{name} does not {edge} through {level:.3f} V after {start * 1e9:.3f} ns")
    return found[0]


def latest_crossing(waves, edges, level, start):
    """Latest first crossing after start of the (signal, edge) pairs; each must cross."""
    return max(crossing_after(waves, name, level, edge, start) for name, edge in edges)


def timing(context, netlist, detector_trip, sense_trip):
    """Delays of each setting's read around the replica discharge, in seconds.

    The resolve level is the far column's bitline when its output
    register's master has flipped (MB at half supply) in the SPEED=1 read:
    the bitline must be that low, not just past the sense trip, for the
    register to take the read.

    Every piece of a tap's replica path (its wordline, and the delay from
    the detector's trip to LCLK, which its bitline's slope sets) is taken
    from whichever read raised the wordline of that name, so that the model
    follows the tap that the setting is meant to take.
    """
    spice.run(context.folder, "timing", timing_deck(context, netlist))
    try:
        waves = measure.Waves(context.folder / "timing.txt")
    except measure.MeasureError as error:
        raise spice.SpiceError(str(error)) from None
    half = context.vdd / 2
    edges = waves.crossings("clk", half, "rise")
    if len(edges) != 2:
        raise spice.SpiceError(f"{len(edges)} clock edges in the timing run, 2 expected")
    windows = [(edges[0], edges[1]), (edges[1], waves.time[-1])]
    settings = {0: 0, 1: 1}
    rows = {0: 0, 1: ROWS - 1}
    try:
        reads = {}
        for index, (start, stop) in enumerate(windows):
            read = {"clk": start}
            read["rwl"] = crossing_after(waves, f"rwl{rows[index]}", half, "rise", start, stop)
            read["trip"] = crossing_after(waves, "rrbl", detector_trip, "fall", start, stop)
            read["lclk"] = crossing_after(waves, "lclk", half, "rise", start, stop)
            for tap in TAPS.values():
                found = waves.crossings(tap.lower(), half, "rise", start, stop)
                read[tap] = found[0] if found else None
            reads[settings[index]] = read

        result = {}
        for setting, tap in TAPS.items():
            risen = [read for read in reads.values() if read[tap] is not None]
            if len(risen) != 1:
                raise spice.SpiceError(f"{tap} rose in {len(risen)} reads, one expected")
            read = risen[0]
            result[f"clk_to_wordline_{setting}"] = read[tap] - read["clk"]
            result[f"row_to_replica_{setting}"] = read[tap] - read["rwl"]
            result[f"trip_to_lclk_{setting}"] = read["lclk"] - read["trip"]
            result[f"replica_block_{setting}"] = read["trip"] - read[tap]

        second = reads[1]
        edges = [(f"rd{bit}", "rise" if want else "fall") for bit, want in enumerate(bits(WORD))]
        result["lclk_to_rd"] = latest_crossing(waves, edges, half, second["lclk"]) - second["lclk"]
        crossed = crossing_after(waves, f"rbl{COLUMN}", sense_trip, "fall", second["clk"])
        resolved = crossing_after(waves, f"xro{COLUMN}.mb", half, "fall", crossed)
        result["resolve_level"] = waves.value(f"rbl{COLUMN}", resolved)
    except measure.MeasureError as error:
        raise spice.SpiceError(str(error)) from None
    return result


def read_deck(context, netlist, setting):
    """One read at one setting, with the registered inputs static, stopped once LCLK has risen.

    Shorter than the timing deck, for the supply sweep of the failure
    curve: it gives the delays between the row's wordline, the replica and
    LCLK, and the resolve level, but not the clock-to-RD pieces.
    """
    v = context.vdd
    first = 0.3
    row = ROWS - 1 if setting else 0
    preloads = array_preloads()
    rows, core = read_port_nodes()
    readouts = "\n".join(f"XRO{c} so{c} lclk iso pwrok rd{c} vddp vdd 0 lvr_readout" for c in range(COLUMNS))
    saves = ["cke", f"rwl{row}", "rrwl_short", "rrwl_long", "rrbl", "tap", "lclk",
             f"rbl{COLUMN}", f"xro{COLUMN}.mb"]
    vectors = " ".join(f"v({name})" for name in saves)
    address = v if setting else 0
    return f"""model read: read port around the extracted core, SPEED={setting}, latched inputs static
.include {context.header}
.include {netlist}

VDD     vdd   0 {v}
VDDP    vddp  0 {v}
VDRV    vdrv  0 {v}

* stimulus through kit buffers
VCKE    s_cke   0 pwl(0 0 {first}n 0 {first + 0.05:.4g}n {v})
VRE     s_re    0 {v}
VRA     s_ra    0 {address}
VSPEED  s_speed 0 {v if setting else 0}
VPWROK  s_pwrok 0 {v}
VISO    s_iso   0 0
XBCKE   cke     s_cke   vdrv 0 sg13g2_buf_2
XBRE    re_l    s_re    vdrv 0 sg13g2_buf_2
XBRA3   ra_l3   s_ra    vdrv 0 sg13g2_buf_2
XBRA2   ra_l2   s_ra    vdrv 0 sg13g2_buf_2
XBRA1   ra_l1   s_ra    vdrv 0 sg13g2_buf_2
XBRA0   ra_l0   s_ra    vdrv 0 sg13g2_buf_2
XBSPEED speed_l s_speed vdrv 0 sg13g2_buf_2
XBPWROK pwrok   s_pwrok vdrv 0 sg13g2_buf_2
XBISO   iso     s_iso   vdrv 0 sg13g2_buf_2
XBCLAMP clamp   s_iso   vdrv 0 sg13g2_buf_2
XBWE    we_l    s_iso   vdrv 0 sg13g2_buf_2

* read port
XTIMING cke re_l we_l tap pwrok rden wpulse pre_n lclk vddp 0 lvr_timing
XREPLICA rden speed_l rrbl rrwl_short rrwl_long tap vddp 0 lvr_replica
XRDEC   ra_l3 ra_l2 ra_l1 ra_l0 rden clamp {rows} vddp vdd 0 lvr_decoder
XCORE   {core} lvr_core
XRRBLN  0    rrbl 0    0    sg13_lv_nmos w=0.30u l=0.13u ng=1
XRRBLP  vddp rrbl vddp vddp sg13_lv_pmos w=0.60u l=0.13u ng=1
{readouts}

* awake, no window open, array preloaded
.ic v(rden)=0 v(wpulse)=0 v(xtiming.preoff)=0
{chr(10).join(preloads)}

.tran 5p 8n 0 50p
.save {vectors}
.control
set wr_singlescale
set wr_vecnames
stop when v(lclk) > {0.9 * v:.4g}
run
linearize
wrdata read.txt {vectors}
.endc
.end
"""


def read_delays(context, netlist, detector_trip, sense_trip):
    """The read deck at both settings: the delays that set the sampling edge, in seconds."""
    half = context.vdd / 2
    reads = {}
    for setting in (1, 0):
        folder = context.folder / f"read_speed{setting}"
        folder.mkdir(parents=True, exist_ok=True)
        spice.run(folder, "read", read_deck(context, netlist, setting))
        row = ROWS - 1 if setting else 0
        try:
            waves = measure.Waves(folder / "read.txt")
            start = crossing_after(waves, "cke", half, "rise", 0)
            read = {"clk": start, "rwl": crossing_after(waves, f"rwl{row}", half, "rise", start),
                    "trip": crossing_after(waves, "rrbl", detector_trip, "fall", start),
                    "lclk": crossing_after(waves, "lclk", half, "rise", start)}
            for tap in TAPS.values():
                found = waves.crossings(tap.lower(), half, "rise", start)
                read[tap] = found[0] if found else None
            if setting:
                crossed = crossing_after(waves, f"rbl{COLUMN}", sense_trip, "fall", start)
                resolved = crossing_after(waves, f"xro{COLUMN}.mb", half, "fall", crossed)
                read["resolve_level"] = waves.value(f"rbl{COLUMN}", resolved)
        except measure.MeasureError as error:
            raise spice.SpiceError(f"{folder}: {error}") from None
        reads[setting] = read

    result = {"resolve_level": reads[1]["resolve_level"]}
    for setting, tap in TAPS.items():
        risen = [read for read in reads.values() if read[tap] is not None]
        if len(risen) != 1:
            raise spice.SpiceError(f"{tap} rose in {len(risen)} reads, one expected")
        read = risen[0]
        result[f"row_to_replica_{setting}"] = read[tap] - read["rwl"]
        result[f"trip_to_lclk_{setting}"] = read["lclk"] - read["trip"]
        result[f"replica_block_{setting}"] = read["trip"] - read[tap]
    return result
