# ----------------------------------------------------------------------------
# standin.py: stand-in SAR controller for transistor-level decks
# ----------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from .. import spice
from ..decks import (CORNER_FILES, DeckError, banner, comment, corner, digest, header,  # noqa: F401
                     run, section)
from ..waves import WaveError, falling_edges, read_wrdata, rising_edges

STEPS     = 7       # decisions that move a step
DECISIONS = 8
PINS      = tuple(f"fp{k}" for k in range(1, STEPS + 1)) + tuple(f"fn{k}" for k in range(1, STEPS + 1))

# waveform columns of every conversion deck
COLUMNS = ("ck", "ckc", "cmpp", "cmpn", "topp", "topn", "lim", "b8p", "b8n") + PINS
LIMIT_RAMP_V_NS = 1.0     # the limit timer's ramp: its threshold in volts is the limit in ns


# A conversion deck can't be written, or a run's data can't give its conversions.
# It is the deck helpers' own error, so that a corner or netlist missing and a
# void run are caught alike.
StandinError = DeckError


@dataclass(frozen=True)
class Timing:
    """One conversion period; every delay is the stand-in's own, before the CKC driver."""
    period_ns: float    = 50.0
    thigh_ns: float     = 10.0
    power_up_ns: float  = 5.0     # CLK low from power-up charges the boot capacitors
    edge_ns: float      = 0.05
    ckc_ns: float       = 0.3     # CLK fall to CKC
    bit_ns: float       = 0.3     # valid to the bit, FP or FN and CKC falling
    settle_ns: float    = 1.2     # FP or FN to the next CKC
    limit_ns: float     = 3.0     # CKC rising to a forced decision
    print_ps: float     = 20.0

    def fall_ns(self, n: int) -> float:
        """CLK falls for conversion n (0 first)."""
        return self.power_up_ns + self.thigh_ns + n * self.period_ns

    def as_dict(self) -> dict:
        return asdict(self)


@dataclass
class Conversion:
    """One conversion read from the waves: code, bits and the top plates at each CKC rise."""
    code: int
    bits: list[int]                 # 1: TOPP found higher
    ckc_ns: list[float]             # CKC at the comparator crossing VDD/2 upwards, decisions 1 to 8
    vp_v: list[float]               # TOPP at those instants
    vn_v: list[float]
    fire_ns: list[float]            # the pin of decisions 1 to 7 crossing VDD/2
    limits: int                     # time limits that fired
    valid8_ns: float                # CLK fall to the eighth valid

    @property
    def vd_v(self) -> list[float]:
        return [p - n for p, n in zip(self.vp_v, self.vn_v)]


# ---- deck cards --------------------------------------------------------------

def devices(comparator_clock: str = "ckc") -> list[str]:
    """The extracted dac block and comparator; the comparator's clock is CKC or a held net."""
    pins = " ".join(PINS)
    return ["xdac vinp vinn ck " + pins + " topp topn vdd 0 dac",
            f"xcmp {comparator_clock} topp topn cmpp cmpn vddc 0 comparator"]


def controller(timing: Timing, decide: str = "comparator") -> list[str]:
    """XSPICE cards of the stand-in controller and its CKC driver.

    decide="comparator" takes each decision from CMPP and CMPN. decide="ideal" takes it
    from the sign of TOPP - TOPN sampled 0.6 ns after CKC rises, for runs in which the
    comparator is held in reset."""
    if decide not in ("comparator", "ideal"):
        raise StandinError(f"decide must be comparator or ideal, not {decide!r}")
    t = timing
    lines = [
        section("stand-in controller"),
        "* Registers are clocked by the end of a decision (valid or the time limit while",
        "* CKC is high). XSPICE flip-flops add rise_delay to clk_delay, so clk_delay is",
        "* 1 ps and the register delay sits in rise_delay and fall_delay.",
        f".model a_in   adc_bridge(in_low={{0.49*vdd}} in_high={{0.51*vdd}} rise_delay=1p fall_delay=1p)",
        f".model a_lim  adc_bridge(in_low={t.limit_ns * LIMIT_RAMP_V_NS - 0.01:.4g} "
        f"in_high={t.limit_ns * LIMIT_RAMP_V_NS + 0.01:.4g} rise_delay=1p fall_delay=1p)",
        f".model a_out  dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={t.edge_ns}n "
        f"t_fall={t.edge_ns}n)",
        ".model a_unit dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)",
        ".model g_xor  d_xor(rise_delay=1p fall_delay=1p)",
        ".model g_or   d_or(rise_delay=1p fall_delay=1p)",
        ".model g_and  d_and(rise_delay=1p fall_delay=1p)",
        ".model g_inv  d_inverter(rise_delay=1p fall_delay=1p)",
        ".model g_buf  d_buffer(rise_delay=1p fall_delay=1p)",
        f".model g_ckc  d_buffer(rise_delay={t.ckc_ns}n fall_delay=1p)",
        f".model g_set  d_buffer(rise_delay={t.settle_ns}n fall_delay=1p)",
        f".model g_reg  d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay={t.bit_ns - 0.001:.4g}n "
        f"fall_delay={t.bit_ns - 0.001:.4g}n)",
        f".model g_run  d_dff(clk_delay=1p set_delay=1p reset_delay={t.bit_ns - 0.001:.4g}n rise_delay=1p "
        "fall_delay=1p)",
        ".model g_one  d_pullup(load=0)",
        ".model g_zero d_pulldown(load=0)",
        "aone  done  g_one",
        "azero dzero g_zero",
        "",
        "* decisions",
    ]
    if decide == "comparator":
        lines += ["ain [ck cmpp cmpn] [dck dp dn] a_in"]
    else:
        lines += [".model a_sign adc_bridge(in_low=-1e-7 in_high=1e-7 rise_delay=1p fall_delay=1p)",
                  ".model g_look d_buffer(rise_delay=0.6n fall_delay=1p)",
                  "ain   [ck] [dck] a_in",
                  "bdiff vdiff 0 v = v(topp) - v(topn)",
                  "asign [vdiff] [dsign] a_sign",
                  "alook dckc dlook g_look",
                  "asgn  dsign dsignn g_inv",
                  "aidp  [dlook dsign] dp g_and",
                  "aidn  [dlook dsignn] dn g_and"]
    lines += ["avalid [dp dn] dvalid g_xor",
              "aend1  [dvalid dlim] dvl g_or",
              "aend   [dvl dckc] dend g_and",
              "",
              "* CKC: set once the conversion runs, the settling delay has passed and valid",
              "* is low; cleared by the end of a decision and while CLK is high",
              "ainck  dck dckn g_inv",
              "aconv  dckn dconv g_ckc",
              "ackcn  dckc dckcn g_inv",
              "asett  dckcn dsettled g_set",
              "avaln  dvalid dvalidn g_inv",
              "adonen ds9 ds9n g_inv",
              "aarm   [dconv dsettled dvalidn ds9n] darm g_and",
              "aclr   [dend dck] dclr g_or",
              "ackc   done darm NULL dclr dckc NULL g_run",
              "",
              "* sequencer token, set while CLK is high",
              "as1 dzero dend dck NULL ds1 NULL g_reg"]
    lines += [f"as{k} ds{k - 1} dend NULL dck ds{k} NULL g_reg" for k in range(2, DECISIONS + 2)]
    lines += ["", "* decision k's bit, held as FP[k] and FN[k]", "anp dp dpn g_inv"]
    for k in range(1, DECISIONS + 1):
        lines += [f"atp{k} [ds{k} dp] dtp{k} g_and", f"aop{k} [dbp{k} dtp{k}] dnp{k} g_or",
                  f"abp{k} dnp{k} dend NULL dck dbp{k} NULL g_reg",
                  f"atn{k} [ds{k} dpn] dtn{k} g_and", f"aon{k} [dbn{k} dtn{k}] dnn{k} g_or",
                  f"abn{k} dnn{k} dend NULL dck dbn{k} NULL g_reg"]
    lines += ["aout [" + " ".join(f"dbp{k}" for k in range(1, STEPS + 1)) + " "
              + " ".join(f"dbn{k}" for k in range(1, STEPS + 1)) + "] [" + " ".join(PINS) + "] a_out",
              "aout8 [dbp8 dbn8 dckc dlim] [b8p b8n ckcd lim] a_out",
              "",
              f"* time limit: a ramp of {LIMIT_RAMP_V_NS:g} V/ns while CKC is high, emptied in about 10 ps when low",
              "aunit [dckc] [ckcu] a_unit",
              f"btimer 0 timer i = {LIMIT_RAMP_V_NS * 1e-3:g} * v(ckcu) - 0.1 * v(timer) * (1 - v(ckcu))",
              "ctimer timer 0 1p",
              "alim [timer] [dlim] a_lim",
              "",
              "* CKC driver, two inverters of kit devices on their own supply",
              "xkn1 ckm ckcd 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15",
              "xkp1 ckm ckcd vddk vddk sky130_fd_pr__pfet_01v8 w=1 l=0.15",
              "xkn2 ckc ckm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
              "xkn3 ckc ckm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
              "xkp2 ckc ckm vddk vddk sky130_fd_pr__pfet_01v8 w=2 l=0.15",
              "xkp3 ckc ckm vddk vddk sky130_fd_pr__pfet_01v8 w=2 l=0.15"]
    return lines


def supplies() -> list[str]:
    return ["vdd  vdd  0 {vdd}", "vddc vddc 0 {vdd}", "vddk vddk 0 {vdd}"]


def clock(timing: Timing, conversions: int) -> str:
    """CLK: low from power-up, then `conversions` periods, high first."""
    t = timing
    return (f"vck ck 0 pulse(0 {{vdd}} {t.power_up_ns - t.edge_ns / 2:.6g}n {t.edge_ns}n {t.edge_ns}n "
            f"{t.thigh_ns - t.edge_ns:.6g}n {t.period_ns:.6g}n {conversions})")


def inputs(timing: Timing, levels_v: list[str]) -> list[str]:
    """VINP and VINN about VDD/2 for a differential level a conversion (expressions in V);
    each level moves in the previous conversion's last 5 ns of CLK low."""
    if not levels_v:
        raise StandinError("no input level")
    if len(levels_v) == 1:
        return [f"vinp vinp 0 {{vdd/2 + ({levels_v[0]})/2}}", f"vinn vinn 0 {{vdd/2 - ({levels_v[0]})/2}}"]
    out = []
    for name, sign in (("vinp", "+"), ("vinn", "-")):
        points = [f"0 {{vdd/2 {sign} ({levels_v[0]})/2}}"]
        for n in range(1, len(levels_v)):
            start = timing.fall_ns(n - 1) + timing.period_ns - timing.thigh_ns - 5.0
            points += [f"{start:.6g}n {{vdd/2 {sign} ({levels_v[n - 1]})/2}}",
                       f"{start + 1:.6g}n {{vdd/2 {sign} ({levels_v[n]})/2}}"]
        out.append(f"{name} {name} 0 pwl(")
        out += [f"+ {p}" for p in points]
        out[-1] += ")"
    return out


def stop_ns(timing: Timing, conversions: int, after_ns: float = 30.0) -> float:
    """The end of a run: `after_ns` after the last conversion's CLK fall."""
    return timing.fall_ns(conversions - 1) + after_ns


def wrdata(name: str) -> str:
    return f"wrdata {name} " + " ".join(f"v({c})" for c in COLUMNS)


# ---- waves -------------------------------------------------------------------

def read(path: Path | str) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    try:
        return read_wrdata(path, COLUMNS)
    except WaveError as error:
        raise StandinError(str(error)) from None


def conversions(time: np.ndarray, waves: dict[str, np.ndarray], vdd_v: float, count: int) -> list[Conversion]:
    """The `count` conversions of a run, each from its CLK fall to the next CLK rise or the end."""
    half = vdd_v / 2
    falls = falling_edges(time, waves["ck"])
    if len(falls) != count:
        raise StandinError(f"{len(falls)} falling CLK edges, {count} expected")
    rises = rising_edges(time, waves["ck"], half)
    ckc = rising_edges(time, waves["ckc"], half)
    valid = rising_edges(time, np.abs(waves["cmpp"] - waves["cmpn"]), half)
    limits = rising_edges(time, waves["lim"], half)
    fires = {pin: rising_edges(time, waves[pin], half) for pin in PINS}
    out = []
    for n, start in enumerate(falls):
        later = rises[rises > start]
        end = later[0] if len(later) else time[-1]
        ticks = ckc[(ckc > start) & (ckc < end)]
        if len(ticks) != DECISIONS:
            raise StandinError(f"conversion {n}: {len(ticks)} CKC rises, {DECISIONS} expected")
        bits, fired = [], []
        for k in range(1, STEPS + 1):
            edges = [(pin, t) for pin in (f"fp{k}", f"fn{k}") for t in fires[pin] if start < t < end]
            if len(edges) != 1:
                raise StandinError(f"conversion {n}: {len(edges)} rising pins of decision {k}, one expected")
            bits.append(1 if edges[0][0].startswith("fp") else 0)
            fired.append(float(edges[0][1]))
        at_end = int(np.searchsorted(time, end)) - 1
        p8, n8 = waves["b8p"][at_end] > half, waves["b8n"][at_end] > half
        if p8 == n8:
            raise StandinError(f"conversion {n}: decision 8 holds no bit at the end")
        bits.append(1 if p8 else 0)
        seen = valid[(valid > start) & (valid < end)]
        out.append(Conversion(
            code=int("".join(map(str, bits)), 2), bits=bits,
            ckc_ns=[float(x * 1e9) for x in ticks],
            vp_v=[float(np.interp(x, time, waves["topp"])) for x in ticks],
            vn_v=[float(np.interp(x, time, waves["topn"])) for x in ticks],
            fire_ns=[x * 1e9 for x in fired],
            limits=int(np.sum((limits > start) & (limits < end))),
            valid8_ns=float((seen[DECISIONS - 1] - start) * 1e9) if len(seen) >= DECISIONS else float("nan")))
    return out
