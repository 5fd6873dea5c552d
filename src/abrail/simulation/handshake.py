"""Reactive handshake and energy bench for the directional-latch buffer (ADLBL, abrail_adlbl_buf_1).

The cell under test (DUT) sits in a chain of real cells: a sender stage S drives it and a receiver stage R
reads it (real cells drive real cells). Behavioural ends sit outside the chain:

* the source presents one bit per cycle to S by discharging one of S's precharged input rails while S's LAck
  is high, and holds it until S's LAck falls; S's LReq is a real CMOS NOR of S's input rails (two pull-up
  stacks with the input order swapped, and the bit and its inverse from the state machine side by side, so
  neither data value sees a different environment). The bit sequence advances on each falling edge of S's
  LAck (an XSPICE state machine), so the source waits for the circuit, whatever its speed, and stops after
  the last bit;
* the sink acknowledges R as an ADLBL fanout would: precharge devices on R's output rails while its
  acknowledge is low, a pass transistor between them while it is high. It acknowledges once R's RReq is high
  and both rails are below 10 % VDD, and releases once RReq is low and both rails are above 90 % VDD, each
  after BenchConfig.sink_delay_ps (SINK_DELAY_PS by default; a faster receiver with less), so it never adds
  a history term of its own (a rail not fully restored would carry the last value into the next cycle).

The DUT, S, R and the environment (source and sink) have separate supplies. Each supply current is
integrated inside the simulator (a 1 fF charge meter), so energy uses the simulator's own integration. The
energy of bit k is booked per cell over that cell's own k-th handshake cycle, cut at its own LAck rising
edges (the DUT's and the environment's at the DUT's LAck, S's at S's LAck, R's at R's LAck = the DUT's RAck);
"nb" is S + R and "dut+nb" the three cells together (R's precharge devices charge the DUT's outputs, so a
load mismatch shows in R's supply: DUT+nb is what a shared supply shows). Every handshake event of the DUT is
checked in causal order; an event that does not follow its cause within `timeout_ns` is a DEADLOCK. Rails
are sampled at the end of each precharge and each evaluate, every stage's outputs are watched while they
should hold high (a spurious discharge) and its RReq while it floats low, the margin of the circuit's one
timing assumption is measured in every stage (STAGES, MARGIN_KINDS), and the rail that falls first at the
DUT's and at R's output is compared with the bit sent (the buffer's function).

The DUT netlist may be the hand-written CDL (M-lines, converted here to X-lines since the kit's MOS models
are subcircuits) or an extracted SPICE netlist with the same subcircuit name and pins.
"""

from __future__ import annotations

import math
import random
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from abrail.errors import NetlistError, ToolError
from abrail.netlists.circuit import CELL_DIR
from abrail.simulation import balance, ngspice
from abrail.simulation.bench import SLEW_HIGH, SLEW_LOW
from abrail.technology import spec

CELL = "abrail_adlbl_buf_1"
PINS = ["AT", "AF", "ZT", "ZF", "LReq", "LAck", "RReq", "RAck", "VDD", "VSS"]
SCHEMATIC = CELL_DIR / f"{CELL}.cdl"

WIRE_fF = 2.0            # every data wire of the chain other than the DUT's outputs
WARMUP_CYCLES = 2        # cycles after start-up that are simulated and checked but not counted in statistics
COOLDOWN_CYCLES = 1      # last cycles, likewise: after the last bit S stops, which changes the DUT's last
                         # cycle (no overlap of its precharge-off with S's next evaluation)
HIGH_FRACTION = 0.9      # a rail after precharge must be above this fraction of VDD
LOW_FRACTION = 0.1       # a rail after evaluate must be below this fraction of VDD
ENV_GATE_DELAY_PS = 30   # delay of each behavioural gate of the source and the sink
SINK_DELAY_PS = 100      # the sink's acknowledge after its condition (about one ADLBL evaluation)
# Simulated time per bit; the source stops after the last bit, so unused time is idle and cheap.
CYCLE_BUDGET_NS = {"typ": 8.0, "slow": 16.0}  # room for an extracted chain (parasitics slow it; at typ
# its cycle is over 4 ns)
# ngspice's settings (options, largest time step in ps). "energy", for every run whose energies are
# reported, is tightened until the bench's floor is well under what it measures: reltol 1e-5 (ten times the
# corner header's), the XSPICE truncation tolerance left at ngspice's own 1, a 2 ps largest step. Measured
# on the extracted cell with every capacitor averaged with its mirror image, 2/2 fF, 32 counted cycles, typ:
# NED(DUT) 0.00002 and NED(DUT+nb) 0.00006 with these; 0.00008 / 0.00018 with a 5 ps step, 0.00015 / 0.0003
# with 10 ps; and 0.0003 on the schematic with reltol 1e-4, trtol 7, 10 ps. The floor is measured in every
# sweep (adlbl_energy: the mirror-averaged netlist). "timing", for runs that check only the handshake, the
# function, the rails and the margins (and the Liberty delays), keeps ngspice's analogue trtol of 7 and a
# 10 ps step: about three times faster; its energies are never reported.
SETTINGS = {"energy": (".option reltol=1e-5", 2), "timing": (".option xtrtol=7", 10)}


# --------------------------------------------------------------------------------------------- netlists

def to_ngspice(text: str, cell: str = CELL, rename: str | None = None, origin: str = "<text>") -> str:
    """Subcircuit `cell` of a CDL or SPICE text in ngspice form, ports checked against the ADLBL pins
    (see ngspice.subckt_to_ngspice)."""
    return ngspice.subckt_to_ngspice(text, cell, PINS, rename, origin)


# --------------------------------------------------------------------------------------------- data

@dataclass(frozen=True)
class BenchConfig:
    corner: str = "typ"
    bits: tuple[int, ...] = ()
    load_zt_fF: float = 2.0
    load_zf_fF: float = 2.0
    timeout_ns: float = 5.0
    sink_delay_ps: float = SINK_DELAY_PS  # the sink's acknowledge delay (a faster receiver: smaller)
    settings: str = "energy"  # a key of SETTINGS


def transitions(bits) -> set[tuple[int, int]]:
    return {(bits[i], bits[i + 1]) for i in range(len(bits) - 1)}


ALL_TRANSITIONS = {(0, 0), (0, 1), (1, 0), (1, 1)}


def random_bits(counted: int = 32, seed: int = 2008) -> tuple[int, ...]:
    """WARMUP_CYCLES + `counted` + COOLDOWN_CYCLES random bits from a fixed seed, drawn again (same
    generator) until the counted part holds every transition 0->0, 0->1, 1->0, 1->1."""
    rng = random.Random(seed)
    while True:
        bits = tuple(rng.randint(0, 1) for _ in range(WARMUP_CYCLES + counted + COOLDOWN_CYCLES))
        if transitions(bits[WARMUP_CYCLES:WARMUP_CYCLES + counted]) >= ALL_TRANSITIONS:
            return bits


def _state_file(bits: tuple[int, ...]) -> str:
    """XSPICE d_state table: state k outputs (bit k, its inverse, more=1); the clock (S's LAck falling) moves
    to state k+1; the final state outputs more=0 and holds, so the source stops."""
    rows = ["* state: outputs bit, not bit, more; input (unused); next state"]
    n = len(bits)
    for k, b in enumerate(bits):
        rows += [f"{k} {b}s {1 - b}s 1s 0 -> {k + 1}", f"{k} {b}s {1 - b}s 1s 1 -> {k + 1}"]
    rows += [f"{n} 0s 0s 0s 0 -> {n}", f"{n} 0s 0s 0s 1 -> {n}"]
    return "\n".join(rows) + "\n"


# waveforms written by ngspice, in this order
PROBES = ["v(lack_s)", "v(a_t)", "v(a_f)", "v(lreq_d)", "v(lack_d)", "v(z_t)", "v(z_f)", "v(lreq_r)", "v(lack_r)",
          "v(r_t)", "v(r_f)", "v(lack_l)", "v(q_dut)", "v(q_s)", "v(q_r)",
          "v(q_env)", "v(as_t)", "v(as_f)", "v(lreq_s)", "v(lreq_l)",
          "v(xs.st)", "v(xs.sf)", "v(xd.st)", "v(xd.sf)", "v(xr.st)", "v(xr.sf)"]

# The three stages of the chain and the nodes each one owns: its acknowledge and request, the input rails
# and sense nodes it precharges, and its output rails (precharged by the next stage, held high until this
# stage's next request)
STAGES = {
    "S": {"lack": "lack_s", "lreq": "lreq_s", "inputs": ("as_t", "as_f"), "sense": ("xs.st", "xs.sf"),
          "outputs": ("a_t", "a_f"), "rack": "lack_d", "rreq": "lreq_d"},
    "DUT": {"lack": "lack_d", "lreq": "lreq_d", "inputs": ("a_t", "a_f"), "sense": ("xd.st", "xd.sf"),
            "outputs": ("z_t", "z_f"), "rack": "lack_r", "rreq": "lreq_r"},
    "R": {"lack": "lack_r", "lreq": "lreq_r", "inputs": ("z_t", "z_f"), "sense": ("xr.st", "xr.sf"),
          "outputs": ("r_t", "r_f"), "rack": "lack_l", "rreq": "lreq_l"},
}
# The timing assumption the circuit still makes (the schematic's header derives it), measured at every
# stage: every input rail and sense node a stage precharges is above HIGH_FRACTION of VDD before the
# stage's precharge ends (its LAck rising through 20 % VDD). The margin is that end minus the node's last
# rise through the level (the whole precharge window for a node that stayed high); negative when the node
# is still below it.
MARGIN_KINDS = ("precharge",)


def build_deck(dut_spice: Path, nb_spice: Path, cfg: BenchConfig, work: Path) -> str:
    corner = ngspice.CORNERS[cfg.corner]
    vdd = corner.vdd
    tstop_ns = (len(cfg.bits) + 1) * CYCLE_BUDGET_NS[cfg.corner] + cfg.timeout_ns
    (work / "bits.state").write_text(_state_file(cfg.bits))
    d = ENV_GATE_DELAY_PS
    w = WIRE_fF
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    if cfg.settings not in SETTINGS:
        raise ValueError(f"unknown bench settings {cfg.settings!r}; use one of {sorted(SETTINGS)}")
    options, tstep_ps = SETTINGS[cfg.settings]
    return f"""* ADLBL handshake bench: source -> S -> DUT -> R -> sink ({cfg.corner}, ZT {cfg.load_zt_fF} fF, ZF {cfg.load_zf_fF} fF)
{ngspice.corner_header(corner)}
{options}
.include {dut_spice}
.include {nb_spice}
vdut vdd_dut 0 dc {vdd}
vs vdd_s 0 dc {vdd}
vr vdd_r 0 dc {vdd}
venv vdd_env 0 dc {vdd}
* the chain (pins AT AF ZT ZF LReq LAck RReq RAck VDD VSS)
xs as_t as_f a_t a_f lreq_s lack_s lreq_d lack_d vdd_s 0 nb_adlbl
xd a_t a_f z_t z_f lreq_d lack_d lreq_r lack_r vdd_dut 0 dut_adlbl
xr z_t z_f r_t r_f lreq_r lack_r lreq_l lack_l vdd_r 0 nb_adlbl
* wires
cas_t as_t 0 {w}f
cas_f as_f 0 {w}f
ca_t a_t 0 {w}f
ca_f a_f 0 {w}f
cz_t z_t 0 {cfg.load_zt_fF}f
cz_f z_f 0 {cfg.load_zf_fF}f
cr_t r_t 0 {w}f
cr_f r_f 0 {w}f
* source: the bit (state machine clocked by S's LAck falling) selects which of S's input rails is discharged
* (start up and bits left); the discharge path goes through an NMOS gated by S's LAck itself, as in a real
* fanin's RAck device, so it holds until S's LAck falls. The state machine gives the bit and its inverse
* side by side, so both data values see the same gate delays. S's LReq = real CMOS NOR of S's inputs, its
* pull-up two series stacks with the input order swapped, so neither data value sees a different structure
vstart start 0 pwl(0 0 0.3n 0 0.32n {vdd})
aadc_l [lack_s start] [dlack_s dstart] adc_env
.model adc_env adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)
ainv_l dlack_s dlack_s_n inv_env
.model inv_env d_inverter(rise_delay={d}p fall_delay={d}p)
azero zero pd_env
arst rst pd_env
.model pd_env d_pulldown
astate [zero] dlack_s_n rst [dbit dbit_n dmore] st_env
.model st_env d_state(clk_delay={d}p reset_delay={d}p state_file="bits.state" reset_state=0)
aand_t [dstart dmore dbit] den_t and_env
aand_f [dstart dmore dbit_n] den_f and_env
.model and_env d_and(rise_delay={d}p fall_delay={d}p)
adac [den_t den_f] [en_t en_f] dac_env
.model dac_env dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
xsrc_t as_t en_t src_tail 0 {nmos} w=0.5u l=0.13u
xsrc_f as_f en_f src_tail 0 {nmos} w=0.5u l=0.13u
xsrc_ack src_tail lack_s 0 0 {nmos} w=1u l=0.13u
xnsp1 nsn as_t vdd_env vdd_env {pmos} w=0.5u l=0.13u
xnsp2 lreq_s as_f nsn vdd_env {pmos} w=0.5u l=0.13u
xnsp3 nsn2 as_f vdd_env vdd_env {pmos} w=0.5u l=0.13u
xnsp4 lreq_s as_t nsn2 vdd_env {pmos} w=0.5u l=0.13u
xnsn1 lreq_s as_t 0 0 {nmos} w=0.3u l=0.13u
xnsn2 lreq_s as_f 0 0 {nmos} w=0.3u l=0.13u
* sink: R's fanout, an ADLBL input stage: precharge devices on R's output rails while lack_l is low, a
* pass transistor between them while it is high. lack_l falls once R's RReq is high and both rails are
* below {LOW_FRACTION} VDD, and rises once RReq is low and both rails are above {HIGH_FRACTION} VDD, each
* after {cfg.sink_delay_ps:g} ps (a set/reset latch of two NOR gates, reset at the start)
xkp_t r_t lack_l vdd_env vdd_env {pmos} w=0.5u l=0.13u
xkp_f r_f lack_l vdd_env vdd_env {pmos} w=0.5u l=0.13u
xkn_t r_t lack_l r_f 0 {nmos} w=0.3u l=0.13u
xkn_f r_f lack_l r_t 0 {nmos} w=0.3u l=0.13u
aadc_k [lreq_l] [dlreq_l] adc_env
aadc_lo [r_t r_f] [dlo_t dlo_f] adc_lo
.model adc_lo adc_bridge(in_low={LOW_FRACTION * vdd} in_high={LOW_FRACTION * vdd} rise_delay=1p fall_delay=1p)
aadc_hi [r_t r_f] [dhi_t dhi_f] adc_hi
.model adc_hi adc_bridge(in_low={HIGH_FRACTION * vdd} in_high={HIGH_FRACTION * vdd} rise_delay=1p fall_delay=1p)
abothlo [dlo_t dlo_f] dbothlo nor_env
abothhi [dhi_t dhi_f] dbothhi and_env
ainv_rq dlreq_l dlreq_l_n inv_env
aset [dlreq_l dbothlo] dset and_env
areset [dlreq_l_n dbothhi] dreset0 and_env
ainit dstart dinit inv_env
aresor [dreset0 dinit] dreset or_env
alq [dreset dqn] dq nor_env
alqn [dset dq] dqn nor_env
.model nor_env d_nor(rise_delay={d}p fall_delay={d}p)
.model or_env d_or(rise_delay={d}p fall_delay={d}p)
abuf_k dqn dlack_l buf_env
.model buf_env d_buffer(rise_delay={cfg.sink_delay_ps:g}p fall_delay={cfg.sink_delay_ps:g}p)
adac_k [dlack_l] [lack_l] dac_env
* end of run: once the source has no bits left and the whole chain is idle (every LAck high, every request
* low) for about 1.5 ns (an RC filter of 0.5 ns, so a passing idle moment does not count), the run stops.
* A deadlocked chain never gets there: the run then goes on to the end of the budget.
aadc_idle [lack_d lack_r lreq_s lreq_d lreq_r] [dlack_d dlack_r dlreq_s dlreq_d dlreq_r] adc_env
ainv_more dmore dnomore inv_env
aidle_hi [dlack_s dlack_d dlack_r dlack_l dnomore] didle_hi and_env
aidle_lo [dlreq_s dlreq_d dlreq_r dlreq_l] didle_lo nor_env
aidle [didle_hi didle_lo] didle and_env
adac_idle [didle] [idle] dac_env
rdone idle done 10k
cdone done 0 50f
* charge meters: v(q_<supply>) in volts = charge delivered by that supply in fC
fq_dut 0 q_dut vdut -1
cq_dut q_dut 0 1f
rq_dut q_dut 0 1e18
fq_s 0 q_s vs -1
cq_s q_s 0 1f
rq_s q_s 0 1e18
fq_r 0 q_r vr -1
cq_r q_r 0 1f
rq_r q_r 0 1e18
fq_env 0 q_env venv -1
cq_env q_env 0 1f
rq_env q_env 0 1e18
* start in the idle state: acknowledges high, requests low, rails precharged
.ic v(lack_s)={vdd} v(lack_d)={vdd} v(lack_r)={vdd} v(q_dut)=0 v(q_s)=0 v(q_r)=0 v(q_env)=0
+ v(lreq_s)=0 v(lreq_d)=0 v(lreq_r)=0 v(lreq_l)=0
+ v(as_t)={vdd} v(as_f)={vdd} v(a_t)={vdd} v(a_f)={vdd} v(z_t)={vdd} v(z_f)={vdd}
+ v(r_t)={vdd} v(r_f)={vdd} v(done)=0
.tran {tstep_ps}p {tstop_ns:.3f}n
.control
set wr_singlescale
set wr_vecnames
stop when v(done) gt {0.95 * vdd}
run
wrdata {work / 'wave.txt'} {' '.join(PROBES)}
.endc
.end
"""


# --------------------------------------------------------------------------------------------- analysis

class Waves(ngspice.Waves):
    """The bench's waveforms (reading: ngspice.Waves)."""

    def crossings(self, sig: str, level: float, rising: bool) -> np.ndarray:
        """Times where `sig` crosses `level` in the given direction (linear interpolation)."""
        y = self.v[sig]
        if rising:
            idx = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0]
        else:
            idx = np.nonzero((y[:-1] > level) & (y[1:] <= level))[0]
        t0, t1, y0, y1 = self.t[idx], self.t[idx + 1], y[idx], y[idx + 1]
        return t0 + (level - y0) * (t1 - t0) / (y1 - y0)

    def slew(self, sig: str, t50: float, rising: bool, vdd: float) -> float:
        """The 20-80 % transition time of the edge of `sig` that crosses 50 % at t50 (Liberty's slew
        thresholds, bench.SLEW_LOW/SLEW_HIGH): the last crossing of the first threshold before t50 to the
        first crossing of the second after it."""
        first, second = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
        before = self.crossings(sig, first * vdd, rising)
        after = self.crossings(sig, second * vdd, rising)
        before, after = before[before <= t50], after[after >= t50]
        if not len(before) or not len(after):
            return float("nan")
        return float(after[0] - before[-1])

    def at(self, sig: str, time: float) -> float:
        return float(np.interp(time, self.t, self.v[sig]))

    def extreme(self, sig: str, t0: float, t1: float, lowest: bool) -> float:
        m = (self.t >= t0) & (self.t <= t1)
        vals = np.concatenate(([self.at(sig, t0), self.at(sig, t1)], self.v[sig][m]))
        return float(vals.min() if lowest else vals.max())

    def energy_fJ(self, meter: str, vdd: float, t0: float, t1: float) -> float:
        """Energy delivered between t0 and t1 by the supply whose charge meter is `meter` (1 V = 1 fC)."""
        return float(vdd * (self.at(meter, t1) - self.at(meter, t0)))


# the DUT's output edges whose transition time the Liberty view needs (and its input LReq's, the condition)
SLEW_EVENTS = ("lreq_rise", "zt_fall", "zf_fall", "rreq_rise", "lack_fall")


class Deadlock(Exception):
    """A handshake event did not follow its cause within the timeout."""

    def __init__(self, cycle: int, event: str, since_ns: float, timeout_ns: float):
        self.cycle, self.event, self.since_ns, self.timeout_ns = cycle, event, since_ns, timeout_ns
        super().__init__(f"DEADLOCK in cycle {cycle}: {event} did not happen within {timeout_ns} ns "
                         f"after {since_ns:.3f} ns")


# The DUT's events per cycle: name, waveform, rising?, the events it must follow (their latest time).
# Events 6 (lreq_fall) and 7 (rack_fall) are concurrent; everything else is ordered by cause.
EVENTS = [
    ("lreq_rise", "lreq_d", True, ("start",)),
    ("zt_fall", "z_t", False, ("lreq_rise",)),
    ("zf_fall", "z_f", False, ("lreq_rise",)),
    ("rreq_rise", "lreq_r", True, ("lreq_rise",)),
    ("lack_fall", "lack_d", False, ("rreq_rise",)),
    ("lreq_fall", "lreq_d", False, ("lack_fall",)),
    ("rt_fall", "r_t", False, ("rreq_rise",)),
    ("rf_fall", "r_f", False, ("rreq_rise",)),
    ("rack_fall", "lack_r", False, ("rreq_rise",)),
    ("rreq_fall", "lreq_r", False, ("rack_fall",)),
    ("rack_rise", "lack_r", True, ("rreq_fall",)),
    ("lack_rise", "lack_d", True, ("rreq_fall", "lreq_fall")),
]


@dataclass
class Cycle:
    index: int
    bit: int
    times_ns: dict[str, float]
    first_rail: str          # 'T' or 'F': the DUT output rail that fell first (50 %)
    receiver_first: str      # the same at R's output
    energy_fJ: dict[str, float] = field(default_factory=dict)
    slews_ns: dict[str, float] = field(default_factory=dict)  # SLEW_EVENTS: 20-80 % transition time

    @property
    def lag_ps(self) -> float:
        """Second DUT output rail falling minus the first (50 % crossings)."""
        return abs(self.times_ns["zf_fall"] - self.times_ns["zt_fall"]) * 1e3

    @property
    def delay_ps(self) -> float:
        """DUT LReq rising to its first output rail falling."""
        return (min(self.times_ns["zf_fall"], self.times_ns["zt_fall"]) - self.times_ns["lreq_rise"]) * 1e3

    @property
    def input_lag_ps(self) -> float:
        return abs(self.times_ns["af_fall"] - self.times_ns["at_fall"]) * 1e3

    def margin_ps(self, before: str, after: str = "rack_rise") -> float:
        """Time from `before` to `after` (lreq_fall -> rack_rise is no longer an assumption: the pull-down
        holds the cell's own LAck, which rises only after LReq has fallen; it is reported as information)."""
        return (self.times_ns[after] - self.times_ns[before]) * 1e3


@dataclass
class BenchResult:
    config: BenchConfig
    netlist: str
    cycles: list[Cycle]
    deadlock: Deadlock | None
    rail_checks: list[dict]        # one per (rail, phase, edge): t_ns, v, limit_v, ok
    sim_time_ns: float
    margins: list[dict] = field(default_factory=list)  # one per (stage, kind, node, edge): t_ns, margin_ps

    def min_margins_ps(self) -> dict[str, float]:
        """The smallest margin of each stage and kind ("DUT precharge", ...), over every cycle."""
        return stage_min_margins(self.margins)

    def margin_failures(self, limit_ps: float | None = None) -> list[dict]:
        """Margins under the specification's [handshake_bench] min_margin_ps (or `limit_ps`)."""
        if limit_ps is None:
            limit_ps = spec.handshake_bench()["min_margin_ps"]
        return [m for m in self.margins if not m["margin_ps"] >= limit_ps]

    def smallest_margin(self) -> dict:
        """The margin entry with the smallest value (stage, kind, node, t_ns, margin_ps)."""
        return smallest_margin_entry(self.margins)

    @property
    def complete(self) -> bool:
        return self.deadlock is None and len(self.cycles) == len(self.config.bits)

    @property
    def counted(self) -> list[Cycle]:
        last = len(self.config.bits) - COOLDOWN_CYCLES
        return [c for c in self.cycles if WARMUP_CYCLES <= c.index < last]

    @property
    def rail_failures(self) -> list[dict]:
        return [r for r in self.rail_checks if not r["ok"]]

    @property
    def function_failures(self) -> list[Cycle]:
        want = {1: "T", 0: "F"}
        return [c for c in self.cycles if c.first_rail != want[c.bit] or c.receiver_first != want[c.bit]]

    def cycle_time_ns(self) -> float:
        c = self.counted
        return (c[-1].times_ns["lack_rise"] - c[0].times_ns["start"]) / len(c)

    def energy_stats(self, supply: str) -> dict[str, float]:
        """Mean energy per data value, their difference, NED = (Emax-Emin)/Emax and NSD = sigma/mean over
        all counted cycles (balance.energy_statistics: E0_fJ, E1_fJ, diff_fJ, NED, NSD, mean_fJ, Emax_fJ,
        Emin_fJ; a cycle without a finite positive energy is refused)."""
        return balance.energy_statistics([c.energy_fJ[supply] for c in self.counted],
                                         [c.bit for c in self.counted])

    def transition_means(self, supply: str) -> dict[tuple[int, int], float]:
        """Mean energy of the counted cycles by (previous bit, bit): history shows as repeat vs change."""
        by: dict[tuple[int, int], list[float]] = {}
        for c in self.counted:
            by.setdefault((self.config.bits[c.index - 1], c.bit), []).append(c.energy_fJ[supply])
        return {k: float(np.mean(v)) for k, v in sorted(by.items())}

    def history_fJ(self, supply: str) -> float:
        """Mean energy of repeated values (0->0, 1->1) minus that of changed values (0->1, 1->0)."""
        m = self.transition_means(supply)
        return (m[0, 0] + m[1, 1] - m[0, 1] - m[1, 0]) / 2

    def mean_of(self, attr: str, bit: int | None = None) -> float:
        vals = [getattr(c, attr) for c in self.counted if bit is None or c.bit == bit]
        return float(np.mean(vals))

    def min_margin_ps(self, before: str, after: str = "rack_rise") -> float:
        """The smallest Cycle.margin_ps(before, after) over every cycle (NaN when one is NaN)."""
        return balance.smallest(c.margin_ps(before, after) for c in self.cycles)


def stage_min_margins(margins: list[dict]) -> dict[str, float]:
    """The smallest margin_ps of each stage and kind ("DUT precharge", ...) over the margin entries (one per
    stage, kind, node and edge, as timing_margins gives them); NaN for a stage and kind with a NaN entry
    (no measurement is no margin)."""
    out: dict[str, float] = {}
    for m in margins:
        key = f"{m['stage']} {m['kind']}"
        v = float(m["margin_ps"])
        out[key] = v if math.isnan(v) else min(out.get(key, float("inf")), v)
    return out


def smallest_margin_entry(margins: list[dict]) -> dict:
    """The margin entry with the smallest margin_ps (the first of equal ones); an entry with a NaN margin
    comes first, as the margin gate counts it (BenchResult.margin_failures)."""
    if not margins:
        raise ValueError("no timing margin was measured")
    nan = [m for m in margins if math.isnan(m["margin_ps"])]
    return nan[0] if nan else min(margins, key=lambda m: m["margin_ps"])


def _first_after(times: np.ndarray, t: float) -> float | None:
    later = times[times > t]
    return float(later[0]) if later.size else None


def analyse(w: Waves, cfg: BenchConfig, netlist: str) -> BenchResult:
    vdd = ngspice.CORNERS[cfg.corner].vdd
    half = 0.5 * vdd
    ns = 1e-9
    timeout = cfg.timeout_ns * ns
    t_end = float(w.t[-1])
    sigs = {sig for _, sig, _, _ in EVENTS} | {"a_t", "a_f", "lack_s"}
    edges = {(sig, up): w.crossings(f"v({sig})", half, up) for sig in sigs for up in (True, False)}

    cycles: list[Cycle] = []
    deadlock: Deadlock | None = None
    t_start = 0.0  # LAck starts high
    r_start = 0.0
    for k, bit in enumerate(cfg.bits):
        times = {"start": t_start}
        try:
            for name, sig, up, causes in EVENTS:
                after = max(times[c] for c in causes)
                t = _first_after(edges[sig, up], after)
                if t is None or t - after > timeout:
                    if t is None and t_end - after < timeout:
                        raise ToolError(f"the simulation ended {(t_end - after) / ns:.2f} ns after the cause of "
                                        f"{name} in cycle {k}, before its timeout: raise CYCLE_BUDGET_NS")
                    raise Deadlock(k, name, after / ns, cfg.timeout_ns)
                times[name] = t
        except Deadlock as dl:
            deadlock = dl
            break
        for rail, sig in (("at_fall", "a_t"), ("af_fall", "a_f")):
            times[rail] = _first_after(edges[sig, False], t_start) or float("nan")
        cyc = Cycle(k, bit, {n: v / ns for n, v in times.items()},
                    "T" if times["zt_fall"] < times["zf_fall"] else "F",
                    "T" if times["rt_fall"] < times["rf_fall"] else "F")
        for name, sig, up, _ in EVENTS:
            if name in SLEW_EVENTS:
                cyc.slews_ns[name] = w.slew(f"v({sig})", times[name], up, vdd) / ns
        # each cell's energy for bit k over its own k-th handshake cycle (cut at its own LAck rising):
        # S's from its LAck, R's from its LAck (= the DUT's RAck), the DUT's and the environment's from the
        # DUT's LAck
        s_rises = np.concatenate(([0.0], edges["lack_s", True]))
        e = cyc.energy_fJ
        for supply in ("dut", "env"):
            e[supply] = w.energy_fJ(f"v(q_{supply})", vdd, times["start"], times["lack_rise"])
        e["s"] = (w.energy_fJ("v(q_s)", vdd, s_rises[k], s_rises[k + 1])
                  if k + 1 < len(s_rises) else float("nan"))
        e["r"] = w.energy_fJ("v(q_r)", vdd, r_start, times["rack_rise"])
        e["nb"] = e["s"] + e["r"]
        e["dut+nb"] = e["dut"] + e["nb"]
        cycles.append(cyc)
        t_start = times["lack_rise"]
        r_start = times["rack_rise"]

    checks = _rail_checks(w, vdd, cycles)
    margins = timing_margins(w, vdd, cycles)
    return BenchResult(cfg, netlist, cycles, deadlock, checks, t_end / ns, margins)


def timing_margins(w: Waves, vdd: float, cycles: list[Cycle]) -> list[dict]:
    """The margin of every timing assumption (MARGIN_KINDS) for every stage of the chain, at each of its
    edges within the DUT's checked cycles."""
    if not cycles:
        return []
    ns = 1e-9
    t0, t1 = cycles[0].times_ns["start"] * ns, cycles[-1].times_ns["lack_rise"] * ns
    hi = HIGH_FRACTION * vdd
    out = []
    for stage, st in STAGES.items():
        ends = w.crossings(f"v({st['lack']})", 0.2 * vdd, True)
        starts = w.crossings(f"v({st['lack']})", 0.8 * vdd, False)
        for te in ends[(ends > t0) & (ends <= t1 + 1e-12)]:
            before = starts[starts < te]
            ts = float(before[-1]) if before.size else 0.0
            for node in (*st["inputs"], *st["sense"]):
                ups = w.crossings(f"v({node})", hi, True)
                if w.at(f"v({node})", te) > hi:
                    last = ups[ups < te]
                    margin = te - max(ts, float(last[-1]) if last.size else ts)
                else:
                    later = ups[ups > te]
                    margin = te - (float(later[0]) if later.size else float(w.t[-1]))
                out.append({"stage": stage, "kind": "precharge", "node": node, "t_ns": te / ns,
                            "margin_ps": margin / ns * 1e3})
    return out


def _rail_checks(w: Waves, vdd: float, cycles: list[Cycle]) -> list[dict]:
    """Every rail above HIGH_FRACTION*VDD when its receiver's precharge ends (receiver's LAck rising
    through 20 % VDD, its precharge devices still on) and below LOW_FRACTION*VDD when its receiver's
    precharge starts (LAck falling through 80 % VDD), so that no rail carries a history term into the next
    cycle. One-sided, so over- and undershoot (gate-drain coupling when an acknowledge switches) pass; the
    values are kept. Also 'hold', for every stage (below)."""
    if not cycles:
        return []
    t0 = cycles[0].times_ns["start"] * 1e-9
    t1 = cycles[-1].times_ns["lack_rise"] * 1e-9
    hi, lo = HIGH_FRACTION * vdd, LOW_FRACTION * vdd
    out = []
    for rails, lack in ((("a_t", "a_f"), "lack_d"), (("z_t", "z_f"), "lack_r"), (("r_t", "r_f"), "lack_l")):
        ends = w.crossings(f"v({lack})", 0.2 * vdd, True)
        starts = w.crossings(f"v({lack})", 0.8 * vdd, False)
        for rail in rails:
            for phase, times in (("precharge", ends), ("evaluate", starts)):
                for t in times[(times > t0) & (times <= t1 + 1e-12)]:
                    v = w.at(f"v({rail})", t)
                    ok = v > hi if phase == "precharge" else v < lo
                    out.append({"rail": rail, "phase": phase, "t_ns": t * 1e9, "v": v,
                                "limit_v": hi if phase == "precharge" else lo, "ok": ok})
    # hold: every stage's output rails stay above HIGH_FRACTION*VDD from the end of their precharge (the
    # receiving stage's LAck rising through 50 %) until the stage's pull-down may next fire (its LReq and
    # LAck both above 50 % as well): a pull-down or clamp that fires early, a spurious discharge, shows here
    half = 0.5 * vdd
    for stage, st in STAGES.items():
        ends = w.crossings(f"v({st['rack']})", half, True)
        armed = np.nonzero((w.v[f"v({st['lreq']})"] > half) & (w.v[f"v({st['lack']})"] > half))[0]
        for ta in ends[(ends > t0) & (ends <= t1 + 1e-12)]:
            later = armed[w.t[armed] > ta]
            if not later.size:
                continue
            tb = float(w.t[later[0]])
            for rail in st["outputs"]:
                v = w.extreme(f"v({rail})", ta, tb, lowest=True)
                out.append({"rail": rail, "phase": "hold", "stage": stage, "t_ns": ta * 1e9, "v": v,
                            "limit_v": hi, "ok": v > hi})
    # float: while only one of a stage's output rails has fallen (the first through 50 %, the second not yet
    # through 90 %), the stage's RReq is held by neither network of its completion and must stay below
    # LOW_FRACTION*VDD on its own capacitance
    for stage, st in STAGES.items():
        reqs = w.crossings(f"v({st['lreq']})", half, True)
        for tq in reqs[(reqs > t0) & (reqs <= t1)]:
            fall50 = [_first_after(w.crossings(f"v({n})", half, False), tq) for n in st["outputs"]]
            fall90 = [_first_after(w.crossings(f"v({n})", hi, False), tq) for n in st["outputs"]]
            if None in fall50 or None in fall90:
                continue  # a rail that never fell: the handshake and function checks report it
            t_first = min(fall50)
            t_second = fall90[1 - fall50.index(t_first)]
            if t_second <= t_first:
                continue
            v = w.extreme(f"v({st['rreq']})", t_first, t_second, lowest=False)
            out.append({"rail": st["rreq"], "phase": "float", "stage": stage, "t_ns": t_first * 1e9, "v": v,
                        "limit_v": lo, "ok": v < lo})
    return out


# --------------------------------------------------------------------------------------------- running

SENSE_NETS = ("sT", "sF")


def name_sense_nodes(text: str, netlist: Path) -> str:
    """An ngspice subcircuit text whose sense-amplifier nodes are named sT and sF, so the bench can probe
    them in every stage. The hand-written schematic has them; an extracted netlist names only its pins, so
    its sense nodes are found by their place next to the input pins: sT is the one net other than a pin that
    an NMOS joins to AT (the latch's MN_sa_T; the pass transistor joins AT to AF), sF likewise on AF. The rule
    is local, so it holds in a netlist with a planted fault elsewhere."""
    tokens = {t for ln in text.splitlines() for t in ln.split()}
    if set(SENSE_NETS) <= tokens:
        return text
    from abrail.extraction.netcaps import read_extracted

    ex = read_extracted(netlist, CELL)
    found = {}
    for pin, net in (("AT", "sT"), ("AF", "sF")):
        other = {d.source if d.drain == pin else d.drain for d in ex.devices
                 if d.kind == "n" and pin in (d.drain, d.source)} - set(ex.pins)
        if len(other) != 1:
            raise NetlistError(f"{netlist}: {net} is not one net beside {pin} (NMOS on {pin} reach {sorted(other)})")
        found[net] = other.pop()
    clash = set(SENSE_NETS) & tokens
    if clash:
        raise NetlistError(f"{netlist}: the net names {sorted(clash)} are taken by other nets")
    back = {v: k for k, v in found.items()}
    return "\n".join(" ".join(back.get(t, t) for t in ln.split()) for ln in text.splitlines()) + "\n"


def prepare_netlists(dut_netlist: Path, work: Path, neighbour_netlist: Path | None = None) -> tuple[Path, Path]:
    """Write the DUT and the neighbours (default: the hand-written schematic) as ngspice subcircuits
    dut_adlbl / nb_adlbl into `work`, their sense nodes named (name_sense_nodes)."""
    dut_netlist = Path(dut_netlist)
    nb = Path(neighbour_netlist or SCHEMATIC)
    for p in (dut_netlist, nb):
        if not p.exists():
            raise NetlistError(f"no netlist {p}")
    work.mkdir(parents=True, exist_ok=True)
    dut_text = to_ngspice(dut_netlist.read_text(), CELL, "dut_adlbl", str(dut_netlist))
    dut = work / "dut.spice"
    dut.write_text(name_sense_nodes(dut_text, dut_netlist))
    nbp = work / "neighbours.spice"
    nbp.write_text(name_sense_nodes(to_ngspice(nb.read_text(), CELL, "nb_adlbl", str(nb)), nb))
    return dut, nbp


def run_bench(dut_netlist: Path, cfg: BenchConfig, work: Path, neighbour_netlist: Path | None = None) -> BenchResult:
    """Simulate the chain with `dut_netlist` as the DUT under `cfg` and analyse every cycle. A deadlock is
    recorded in the result (not raised), so that callers and tests can look at it; a simulation that
    fails to run raises ToolError."""
    if not cfg.bits:
        raise ValueError("the bench needs a bit sequence (BenchConfig.bits)")
    if cfg.corner not in ngspice.CORNERS:
        raise ValueError(f"unknown corner {cfg.corner}; use one of {list(ngspice.CORNERS)}")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    dut, nb = prepare_netlists(dut_netlist, work, neighbour_netlist)
    wave = work / "wave.txt"
    if wave.exists():
        wave.unlink()
    ngspice.run(build_deck(dut, nb, cfg, work), work, "handshake", timeout_s=900)
    result = analyse(Waves.read(wave), cfg, str(dut_netlist))
    wave.unlink()  # large; the result keeps what the report needs
    return result


# --------------------------------------------------------------------------------------------- Verilog model

MODEL = Path(__file__).resolve().parents[1] / "views" / "verilog" / f"{CELL}.v"
CHAIN_TB = Path(__file__).with_name("adlbl_chain_tb.v")


@dataclass
class ModelRun:
    """The Verilog model's chain on a bit sequence: per cycle the rail that fell first at the DUT's and at
    R's output ('T'/'F'), and whether the model's chain hung."""
    dut: list[str]
    r: list[str]
    hung: bool


def run_model(bits: tuple[int, ...], work: Path, model: Path = MODEL, timeout_s: float = 120) -> ModelRun:
    """Run the model's reactive chain (adlbl_chain_tb.v, three model instances) in Icarus Verilog."""
    import shutil
    import subprocess

    if not 0 < len(bits) <= 64:
        raise ValueError(f"the model bench takes 1..64 bits, got {len(bits)}")
    for exe in ("iverilog", "vvp"):
        if shutil.which(exe) is None:
            raise ToolError(f"{exe} (Icarus Verilog) is not on PATH")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / "chain.vvp"
    word = "".join(str(b) for b in reversed(bits))
    comp = subprocess.run(["iverilog", "-g2012", "-s", "adlbl_chain_tb", f"-Padlbl_chain_tb.N={len(bits)}",
                           f"-Padlbl_chain_tb.BITS=64'b{word}", "-o", str(image), str(CHAIN_TB), str(model)],
                          capture_output=True, text=True, timeout=timeout_s)
    if comp.returncode != 0:
        raise ToolError(f"iverilog failed on {model} (exit {comp.returncode}): {comp.stderr.strip()[:500]}")
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=timeout_s)
    (work / "model.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise ToolError(f"vvp failed on {image} (exit {sim.returncode}); see {work}/model.log")
    seen: dict[str, dict[int, str]] = {"DUT": {}, "R": {}}
    hung = True
    for line in sim.stdout.splitlines():
        w = line.split()
        if w and w[0] in seen:
            seen[w[0]][int(w[1])] = w[2]
        elif w and w[0] == "END":
            hung = False
    return ModelRun([seen["DUT"][k] for k in sorted(seen["DUT"])], [seen["R"][k] for k in sorted(seen["R"])], hung)


def model_mismatches(result: BenchResult, model: ModelRun) -> list[str]:
    """Where the simulated chain and the Verilog model's chain disagree on the same bits: a cycle whose first
    falling rail differs at the DUT's or R's output, or a chain that completes in one and hangs in the
    other."""
    out = []
    if model.hung != (result.deadlock is not None):
        out.append(f"model {'hangs' if model.hung else 'completes'}, simulation "
                   f"{'deadlocks' if result.deadlock else 'completes'}")
    for c in result.cycles:
        for where, sim, mod in (("DUT", c.first_rail, model.dut), ("R", c.receiver_first, model.r)):
            m = mod[c.index] if c.index < len(mod) else "none"
            if sim != m:
                out.append(f"cycle {c.index} (bit {c.bit}): {where} output rail falling first: simulated {sim}, "
                           f"model {m}")
    return out
