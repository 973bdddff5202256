# ----------------------------------------------------------------------------
# loop_noise.py: noise of the pump, filter and reference path in lock
# ----------------------------------------------------------------------------
# Every figure here is an estimate from simulated small-signal noise at operating
# points of the lock state: ngspice has no periodic noise analysis, and its devices
# are silent in transient. Densities are one-sided, offsets f in Hz.

import math

import numpy as np

from . import circuit, measure, run, spread
from .oscillator import NBIAS_LEAST

F_REF         = 250e6
GRID          = (1e4, 1e8, 5)      # budget band and points a decade
HOLD_OHM      = 1e11               # operating-point aid at vctrl: 0.07 Hz with C1, 2.1e-31 A^2/Hz at 100 C
HOLD_FIRST    = 1e3                # the same aid for the first operating point, which reads the leak
HOLD_AGREES   = 1e-3               # vctrl of the held operating point against the lock level
CCVS_OHM      = 1.0                # transresistance that turns i(vhold) into v(nout)
GATE_OHM      = 200                # source impedance of the pump's gate drives, as model_table.pump_run
GROUPS        = {"xcp": "cp", "xlpf": "lpf R1", "xvcref": "vc_ref", "xbias": "bias"}
OTHER         = "other"
SWEEP_COARSE  = 2e-3               # DC sweep of a pinned net, then a fine sweep around its crossing
SWEEP_FINE    = 4e-6
SWEEP_SPAN    = 4e-3
MID_AGREES    = 0.02               # block output of the held point against vdd/2, in V
SWITCH_GRID   = (1e4, 1e12, 10)    # noise sweep of a switching output, past its own band
# With a stage's input at its switching point every later stage sits near its own. Gmin
# stepping ended on a false point of ref_buf (buf1 at -5e17 V), where source stepping
# finds the right one, and source stepping failed on div2_tspc, where gmin stepping did not.
SWITCH_AIDS   = ("", ".option gminsteps=0", ".option rshunt=1e10", ".option rshunt=1e9", ".option gminsteps=0 rshunt=1e9")
BAND_FLOOR    = 1e-3               # the sweep's last power against its largest, for a whole band
DIV_STEP      = 1e-12
DIV_STOP      = 5.0e-9             # the first fb_clk edge at N = 16 from the clear state, near 4.3 ns
DIV_FIRST     = 1.0e-9             # d2 edges after div_en and the first count
VCO_HZ        = 16 * F_REF
DIV_MODULUS   = 8                  # div_prog counts 8 d2 periods at N = 16

# The stages of each block on the edge that the loop uses, after the block's regenerative
# or state-holding core: (net held quiet at the stage's input, stage output, output edge).
# ref_clk rises as buf2 falls as buf1 rises as the Schmitt trigger's trig_b falls; UP rises
# from upb_int through the pass gate and the UP inverter; d2 rises as qd falls as qb rises
# as the TSPC's q falls; fb_clk rises as the kit flip-flop's QN, fb_b, falls.
BLOCKS = {
    "ref_buf":   [("xref.trig_b", "xref.buf1", "rise"), ("xref.buf1", "xref.buf2", "fall"), ("xref.buf2", "ref_clk", "rise")],
    "pfd":       [("xpfd.upb_int", "up", "rise")],
    "div2_tspc": [("xdiv2.q", "xdiv2.qb", "rise"), ("xdiv2.qb", "xdiv2.qd", "fall"), ("xdiv2.qd", "d2", "rise")],
    "div_prog":  [("xdivp.fb_b", "fb_clk", "rise")],
}


# ---------------------------------------------------------------- pure figures

def grid(low=GRID[0], high=GRID[1], per_decade=GRID[2]):
    """Offsets from low to high, per_decade points a decade, as ngspice's dec sweep."""
    decades = math.log10(high / low)
    count = int(round(decades * per_decade))
    if count < 1 or abs(count - decades * per_decade) > 1e-6:
        raise measure.MeasureError(f"{low:g} to {high:g} Hz is not a whole number of steps at {per_decade} a decade")
    return low * 10 ** (np.arange(count + 1) / per_decade)


def white_phase(sigma_t, f_ref=F_REF, f=None):
    """One-sided phase density at the reference, rad^2/Hz, of white timing noise sigma_t
    per reference edge, flat up to f_ref / 2.

    One edge a reference period gives phase samples of variance (2 pi f_ref sigma_t)^2
    at rate f_ref. A white sequence of variance s^2 at rate f_s has the two-sided
    density s^2 / f_s over -f_s/2 .. f_s/2, so the one-sided density is twice that:
    S = 2 (2 pi f_ref sigma_t)^2 / f_ref, whose integral over 0 .. f_ref/2 gives back
    (2 pi f_ref sigma_t)^2. The hold between samples (a sinc^2 that is 0.4 dB down at
    f_ref / 4) is left out."""
    if not (isinstance(sigma_t, (int, float)) and math.isfinite(sigma_t) and sigma_t >= 0) or not f_ref > 0:
        raise measure.MeasureError(f"white timing noise needs sigma_t >= 0 and f_ref > 0, not {sigma_t!r}, {f_ref!r}")
    f = grid() if f is None else np.asarray(f, float)
    if np.any(f > f_ref / 2) or np.any(f <= 0):
        raise measure.MeasureError(f"white timing noise at {f_ref:g} Hz is flat only from 0 to {f_ref / 2:g} Hz")
    return np.full(f.shape, 2 * (2 * math.pi * f_ref * sigma_t) ** 2 / f_ref)


def segment_integrals(f, psd):
    """Integral of a density over each interval of f, the interval a power law between its
    end points (exact for white and 1/f stretches), or the trapezoid where a value is zero."""
    f, psd = np.asarray(f, float), np.asarray(psd, float)
    if f.ndim != 1 or f.shape != psd.shape or f.size < 2 or not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise measure.MeasureError("a density needs two or more finite points with one value each")
    if np.any(np.diff(f) <= 0) or f[0] <= 0 or np.any(psd < 0):
        raise measure.MeasureError("a density needs rising positive offsets and no negative values")
    parts = []
    for f0, f1, s0, s1 in zip(f[:-1], f[1:], psd[:-1], psd[1:]):
        if s0 == 0 or s1 == 0:
            parts.append((s0 + s1) / 2 * (f1 - f0))
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            parts.append(s0 * f0 * math.log(f1 / f0))
        else:
            parts.append(s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1))
    return np.array(parts)


def integrate_psd(f, psd):
    """Integral of a density over f, as segment_integrals takes each interval."""
    return float(np.sum(segment_integrals(f, psd)))


def switching_sigma(f, density, floor=BAND_FLOOR):
    """(rms voltage, 99 % band edge) of an output noise density in V/sqrt(Hz) over the
    sweep, which must reach well below the output's own band: the last point's power
    under floor of the largest."""
    f, power = np.asarray(f, float), np.asarray(density, float) ** 2
    if power.size < 2 or not np.all(np.isfinite(power)):
        raise measure.MeasureError("a switching noise sweep needs two or more finite points")
    if not power[-1] < floor * power.max():
        raise measure.MeasureError(f"the noise at {f[-1]:g} Hz is still {power[-1] / power.max():.2g} of its largest: the sweep ends inside the band")
    cumulative = np.concatenate(([0.0], np.cumsum(segment_integrals(f, power))))
    total = float(cumulative[-1])
    return math.sqrt(total), float(f[np.searchsorted(cumulative, 0.99 * total)])


def edge_slope(time, value, level, edge="rise", after=0.0):
    """Median dV/dt at the level crossings of the edge kind after after, from the two
    samples around each crossing (V/s, negative for a falling edge)."""
    time, value, index = measure.crossing_samples(time, value, level, edge)
    index = index[time[index] > after]
    if index.size == 0:
        raise measure.MeasureError(f"no {edge} edge through {level:g} V after {after:g} s")
    slopes = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return float(np.median(slopes))


def timing_sigma(sigma_v, slope):
    """Timing noise of an edge from its voltage noise and its slope at the crossing."""
    if not (math.isfinite(sigma_v) and sigma_v >= 0 and math.isfinite(slope) and slope != 0):
        raise measure.MeasureError(f"timing noise needs a voltage noise >= 0 and a nonzero slope, not {sigma_v!r}, {slope!r}")
    return sigma_v / abs(slope)


def pump_duty(pulse, f_ref=F_REF):
    """Share of the reference period in which UP and DN are both on."""
    if not (math.isfinite(pulse) and pulse > 0 and f_ref > 0 and pulse * f_ref < 1):
        raise measure.MeasureError(f"a reset pulse of {pulse!r} s is not inside a {f_ref:g} Hz period")
    return pulse * f_ref


def averaged_current(on_density, duty):
    """Density of the pump's noise current averaged over the reference period, A^2/Hz,
    from its on-state density: the noise gated on for the share duty of each period
    has duty times the on-state density at offsets far below the inverse pulse width."""
    on_density = np.asarray(on_density, float)
    if not 0 < duty < 1 or not np.all(np.isfinite(on_density)) or np.any(on_density < 0):
        raise measure.MeasureError(f"averaging needs a duty inside 0 to 1 and densities >= 0, not {duty!r}")
    return duty * on_density


def current_density(volts, ohms=CCVS_OHM):
    """A/sqrt(Hz) of a current that a CCVS of ohms turned into volts (V/sqrt(Hz))."""
    volts = np.asarray(volts, float)
    if not ohms > 0 or not np.all(np.isfinite(volts)):
        raise measure.MeasureError(f"a CCVS of {ohms!r} ohm cannot give back a current")
    return volts / ohms


def source(name, group, kind, f, psd):
    """A budget source, with finite non-negative densities on rising offsets."""
    f, psd = np.asarray(f, float), np.asarray(psd, float)
    if f.ndim != 1 or f.shape != psd.shape or f.size < 2 or np.any(np.diff(f) <= 0) \
            or not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise measure.MeasureError(f"source {name}: offsets must rise and densities be finite and >= 0")
    return {"name": name, "group": group, "kind": kind, "f": f, "psd": psd}


# ---------------------------------------------------------------- noise plots

def group_of(device):
    """Group of a device of a noise plot by its first instance ("n.xcp.nmtail1": cp)."""
    parts = device.split(".")
    return GROUPS.get(parts[1] if len(parts) > 2 else "", OTHER)


def noise_plot(path, output="onoise_spectrum"):
    """(f, total density in V/sqrt(Hz), {device: density array}) of an ascii raw noise
    plot, each point's device powers adding up to the total."""
    names, values = spread.read_raw(path)
    if "frequency" not in names or output not in names:
        raise measure.MeasureError(f"{path} lacks frequency or {output}")
    f = values[:, names.index("frequency")]
    powers = {}
    for frequency in f:
        _, found = spread.device_noise(names, values, frequency)
        for device, power in found.items():
            powers.setdefault(device, []).append(power)
    return f, values[:, names.index(output)], {device: np.sqrt(np.array(power)) for device, power in powers.items()}


def grouped(devices):
    """{group: power array} from {device: density array}."""
    groups = {}
    for device, density in devices.items():
        group = group_of(device)
        groups[group] = groups.get(group, 0) + np.asarray(density, float) ** 2
    return groups


def _noise_lines(output, source_name, raw, sweep):
    low, high, per_decade = sweep
    # the densities are the plot before the integrated noise, whatever their number
    return f"""noise {output} {source_name} dec {per_decade} {low:g} {high:g} 1
setplot previous
set filetype=ascii
write {raw}"""


# ---------------------------------------------------------------- pump decks

def _pump(trim, up, dn, cp_en="{vdd}"):
    """The cp cell with its bias core at trim, UP and DN on or off through GATE_OHM."""
    high, low = "{vdd}", "0"
    return f"""
vdd      vdd 0 {{vdd}}
{circuit.bias_core()}
{circuit.bits("trim", trim, 6)}
vcp_en   cp_en 0 {cp_en}
vup      up_s 0 {high if up else low}
vupb     upb_s 0 {low if up else high}
vdn      dn_s 0 {high if dn else low}
vdnb     dnb_s 0 {low if dn else high}
rup      up_s up {GATE_OHM}
rupb     upb_s upb {GATE_OHM}
rdn      dn_s dn {GATE_OHM}
rdnb     dnb_s dnb {GATE_OHM}
xcp      up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 cp_en vctrl nbias pbias vdd 0 cp
* KLU breaks .noise
.options sparse
"""


def vctrl_deck(corner, vctrl, trim, k, rsel, raw):
    """Open-loop noise at vctrl in lock between pump pulses: cp on with UP and DN off,
    the filter at rsel, vc_ref off (pre_en low, cp_en high) at the preset word of k.

    vctrl floats on the filter in lock, so its operating point is set through rhold, a
    measurement aid: a first operating point through HOLD_FIRST reads the leak into
    vctrl, and vset is then moved so that the leak through HOLD_OHM leaves vctrl at the
    lock level. HOLD_OHM puts its corner with C1 (22 pF at ss) at 0.07 Hz and adds
    4kT/R = 2.1e-31 A^2/Hz at 100 C, under 0.1 % of R1's noise power at vctrl at 10 kHz."""
    body = _pump(trim, False, False) + f"""
vpre_en  pre_en 0 0
{circuit.bits("preset", circuit.preset_code(k), circuit.PRESET_BITS)}
{circuit.bits("rsel", rsel, 2)}
xvcref   pre_en {circuit.preset_word()} cp_en vctrl c1top nbias pbias vdd 0 vc_ref
xlpf     vctrl c1top rsel1 rsel0 vdd 0 lpf
vset     vset 0 dc {vctrl:.6f} ac 1
rhold    vset vctrl {HOLD_FIRST:g}
.control
op
let leak = vset#branch
let level = {vctrl:.6f} - leak * {HOLD_OHM:g}
echo leak = $&leak
alter rhold = {HOLD_OHM:g}
alter vset dc = $&level
op
let vctrl_held = v(vctrl)
let nbias_held = v(nbias)
print vctrl_held nbias_held
{_noise_lines("v(vctrl)", "vset", raw, GRID)}
.endc
"""
    return run.deck(corner, "loop_noise vctrl between pump pulses", body, levels=())


def pump_on_deck(corner, vctrl, trim, raw):
    """Noise current of the cp cell with UP and DN both on, vctrl pinned at the lock
    level by vhold, whose current the CCVS hout turns into v(nout)."""
    body = _pump(trim, True, True) + f"""
vhold    vctrl 0 dc {vctrl:.6f} ac 1
hout     nout 0 vhold {CCVS_OHM:g}
rout     nout 0 1e12
.control
op
let pump_on = i(vhold)
let nbias_held = v(nbias)
print pump_on nbias_held
{_noise_lines("v(nout)", "vhold", raw, GRID)}
.endc
"""
    return run.deck(corner, "loop_noise pump with UP and DN on", body, levels=())


def _working(values, name, vdd):
    if not NBIAS_LEAST < values["nbias_held"] < vdd:
        raise measure.MeasureError(f"{name}: nbias {values['nbias_held']:.3f} V, not the bias core's working state")


def vctrl_sources(corner, vctrl, trim, k, rsel, name="loop_noise_vctrl"):
    """vctrl_voltage sources, one per group (cp, lpf R1, vc_ref, bias, other), and
    {group: density at each grid point} in V^2/Hz."""
    raw = f"{name}.raw"
    (corner.folder / raw).unlink(missing_ok=True)
    log, _ = run.ngspice(corner, name, vctrl_deck(corner, vctrl, trim, k, rsel, raw))
    values = measure.printed(log, name, ("leak", "vctrl_held", "nbias_held"))
    _working(values, name, corner.vdd)
    if abs(values["vctrl_held"] - vctrl) > HOLD_AGREES:
        raise measure.MeasureError(f"{name}: vctrl held at {values['vctrl_held']:.4f} V, not {vctrl:.4f} V")
    f, total, devices = noise_plot(corner.folder / raw)
    groups = grouped(devices)
    for group in GROUPS.values():
        if group not in groups:
            raise measure.MeasureError(f"{name}: no noise from {group}")
    sources = [source(f"vctrl {group}", "pump", "vctrl_voltage", f, power) for group, power in groups.items()]
    return sources, {"leak_a": values["leak"], "total": total ** 2, **groups}


def pump_on_source(corner, vctrl, trim, pulse, name="loop_noise_pump_on"):
    """filter_current source of the pump's noise while UP and DN are both on for the
    reset pulse, its duty and on-state density (A^2/Hz) and the cp's share."""
    raw = f"{name}.raw"
    (corner.folder / raw).unlink(missing_ok=True)
    log, _ = run.ngspice(corner, name, pump_on_deck(corner, vctrl, trim, raw))
    values = measure.printed(log, name, ("pump_on", "nbias_held"))
    _working(values, name, corner.vdd)
    f, total, devices = noise_plot(corner.folder / raw)
    on = current_density(total) ** 2
    duty = pump_duty(pulse)
    groups = grouped({device: current_density(density) for device, density in devices.items()})
    found = source("pump on", "pump", "filter_current", f, averaged_current(on, duty))
    return found, {"duty": duty, "on": on, "pump_on_a": values["pump_on"], **groups}


# ---------------------------------------------------------------- reference path

def _cell_loads(output):
    return f"xload_{output} 0 vdd {output} {output}_load INVx1_ASAP7_75t_L"


def switching_body(block, corner, vctrl, trim):
    """Deck lines of a block in the state after the edge that the loop uses, with the
    output of its core held by vpin, and its output loaded as in the core."""
    high = "{vdd}"
    if block == "ref_buf":
        # ref_in high after the reference edge; ref_clk loads the PFD's input inverter
        return f"""
vsrc     src 0 {high}
rsrc     src ref_in 1k
cpad     ref_in 0 {{20f*cscale}}
xref     ref_in ref_clk vdd 0 ref_buf
{_cell_loads("ref_clk")}
"""
    if block == "pfd":
        # ref high and fb low: the UP state; UP drives the pump as in model_table.edges_stage
        return f"""
vref     ref_clk 0 {high}
vfb      fb_clk 0 0
xpfd     ref_clk fb_clk vdd up upb dn dnb vdd 0 pfd
{circuit.bias_core()}
{circuit.bits("trim", trim, 6)}
vhold    vctrl 0 {vctrl:.6f}
xcp      up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 vdd vctrl nbias pbias vdd 0 cp
"""
    if block == "div2_tspc":
        # vco_out high, in which q falls; d2 carries div_prog's four flip-flop clocks
        loads = circuit.d2_loads()
        return f"""
vclk     ck_src 0 {high}
rclk     ck_src vco_out 200
vdiv_en  div_en 0 {high}
xdiv2    vco_out div_en d2 vdd 0 div2_tspc
{loads}
"""
    if block == "div_prog":
        # d2 high after the edge that clocks fb_b low; fb_clk loads the PFD's input and the pump-hold flop
        return f"""
vd2      d2 0 {high}
vdiv_en  div_en 0 {high}
{circuit.bits("mod", DIV_MODULUS - 1, 3)}
xdivp    d2 mod2 mod1 mod0 div_en fb_clk vdd 0 div_prog
{_cell_loads("fb_clk")}
xdnload  0 vdd fb_clk 0 vdd vdd dn_held DFFASRHQNx1_ASAP7_75t_L
"""
    raise measure.MeasureError(f"no switching deck for {block}")


def switching_deck(corner, block, pin, output, vctrl, trim, raw, aid=""):
    """Output noise of one stage of a block at its switching point: vpin holds the
    stage's input quiet at the level that puts the stage's output at vdd/2, found by a
    coarse and a fine DC sweep, and .noise of the output runs past the output's band."""
    half = corner.vdd / 2
    body = f"""
{aid}
vdd      vdd 0 {{vdd}}
vpin     {pin} 0 dc {half:.6f} ac 1
{switching_body(block, corner, vctrl, trim).strip()}
.options sparse
.control
dc vpin 0 {corner.vdd:.6f} {SWEEP_COARSE:g}
meas dc coarse find v({pin}) when v({output})={half:.6f}
let low = coarse - {SWEEP_SPAN / 2:g}
let high = coarse + {SWEEP_SPAN / 2:g}
dc vpin $&low $&high {SWEEP_FINE:g}
meas dc fine find v({pin}) when v({output})={half:.6f}
alter vpin dc = $&fine
op
let pin_level = v({pin})
let output_level = v({output})
print pin_level output_level
{_noise_lines(f"v({output})", "vpin", raw, SWITCH_GRID)}
.endc
"""
    return run.deck(corner, f"loop_noise {block} stage {output} at its switching point", body, levels=())


def switching_noise(corner, block, pin, output, vctrl, trim, name):
    """(rms output voltage at the switching point, 99 % band edge, held input level) of
    one stage of a block."""
    raw = f"{name}.raw"
    (corner.folder / raw).unlink(missing_ok=True)

    def off_centre():
        values = measure.printed((corner.folder / f"{name}.log").read_text(), name, ("pin_level", "output_level"))
        if abs(values["output_level"] - corner.vdd / 2) > MID_AGREES:
            return f"{output} sits at {values['output_level']:.4g} V, not vdd/2"
        return None

    log, _ = run.ngspice_with_aids(corner, name, lambda aid: switching_deck(corner, block, pin, output, vctrl, trim, raw, aid),
                                   SWITCH_AIDS, start_held=off_centre)
    values = measure.printed(log, name, ("pin_level", "output_level"))
    names, table = spread.read_raw(corner.folder / raw)
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise measure.MeasureError(f"{name}.raw lacks frequency or onoise_spectrum")
    sigma_v, band = switching_sigma(table[:, names.index("frequency")], table[:, names.index("onoise_spectrum")])
    return sigma_v, band, values["pin_level"]


def reference_edges_deck(corner, vctrl, data):
    """ref_buf and the PFD driven as in model_table.edges_stage (two ref_buf cells on a
    pad driven by 50 ps edges through 1 kohm, the PFD loading the pump held at vctrl,
    trim MID_CODE), keeping ref_buf's inner stages and UP."""
    import model_table
    body = model_table.edges_circuit(vctrl, "xref", "xfb") + circuit.transient(
        model_table.EDGE_STOP, model_table.EDGE_STEP, EDGE_SIGNALS["reference"], data, uic=True)
    # Started from zero, as edges_stage: the PFD's latches have several DC solutions.
    return run.deck(corner, "loop_noise reference edges", body, levels=())


def divider_deck(corner, data):
    """div2_tspc and div_prog at N = 16 on a 4 GHz clock through 200 ohm, as
    benches/divider.sp drives them, fb_clk loaded as in switching_body."""
    period = 1 / VCO_HZ
    body = f"""
vdd      vdd 0 {{vdd}}
vclk     ck_src 0 pulse(0 {{vdd}} 0 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})
rclk     ck_src vco_out 200
vdiv_en  div_en 0 pwl(0 0 300p 0 315p {{vdd}})
{circuit.bits("mod", DIV_MODULUS - 1, 3)}
xdiv2    vco_out div_en d2 vdd 0 div2_tspc
xdivp    d2 mod2 mod1 mod0 div_en fb_clk vdd 0 div_prog
{_cell_loads("fb_clk")}
xdnload  0 vdd fb_clk 0 vdd vdd dn_held DFFASRHQNx1_ASAP7_75t_L
""" + circuit.transient(DIV_STOP, DIV_STEP, EDGE_SIGNALS["divider"], data, uic=True)
    # Started from zero, as benches/divider.sp: the kit flip-flops' operating point is not unique.
    return run.deck(corner, "loop_noise divider edges", body, levels=())


EDGE_SIGNALS = {"reference": ["xref.buf1", "xref.buf2", "ref_clk", "up"],
                "divider": ["xdiv2.qb", "xdiv2.qd", "d2", "fb_clk"]}


def stage_slopes(corner, vctrl, name="loop_noise"):
    """{stage output: slope of the edge that the loop uses} of every stage of BLOCKS,
    from the reference and divider transients."""
    import model_table
    edges = {output: edge for stages in BLOCKS.values() for _, output, edge in stages}
    slopes, level = {}, corner.vdd / 2
    for deck, stop, first in (("reference", model_table.EDGE_STOP, model_table.EDGE_FIRST), ("divider", DIV_STOP, DIV_FIRST)):
        data = f"{name}_{deck}.txt"
        text = reference_edges_deck(corner, vctrl, data) if deck == "reference" else divider_deck(corner, data)
        run.ngspice(corner, f"{name}_{deck}", text, stop)
        signals = EDGE_SIGNALS[deck]
        time, waves = measure.read_wrdata(corner.folder / data, len(signals))
        for signal, wave in zip(signals, waves):
            slopes[signal] = edge_slope(time, wave, level, edges[signal], first)
    return slopes


def reset_pulse(corner, vctrl, name="loop_noise_edges"):
    """The PFD's reset pulse from model_table.edges_stage at the corner's temperature."""
    import model_table
    (_, pulse), _ = model_table.edges_stage(corner, vctrl, corner.temp, name)
    return pulse


def block_sigma(stages):
    """Timing noise of a block from its stages' (sigma_v, slope): the stages' own
    noises are independent, so their timing variances add."""
    if not stages:
        raise measure.MeasureError("a block needs one or more stages")
    return math.sqrt(sum(timing_sigma(sigma_v, slope) ** 2 for sigma_v, slope in stages))


def reference_sources(corner, vctrl, trim, slopes, name="loop_noise_switch"):
    """reference_phase sources, one per block, and {block: (sigma_t, [(stage output,
    sigma_v, slope, band edge, held level)])}.

    Each block counts once a reference period: the reference edge through ref_buf and
    the PFD's UP output, the feedback edge through div_prog and the d2 edge that clocks
    it. None of the four holds its output at vdd/2 from its input (ref_buf is a Schmitt
    trigger with hysteresis, the PFD a latch, div2_tspc a dynamic flip-flop, div_prog
    ends on a kit flip-flop), and the quasi-static chain of several inverters held from
    one input amplifies its first stage's noise by the product of the stages' gains, so
    each stage after the core is taken alone: its input held quiet where its output
    sits at vdd/2, its output noise integrated over its band and divided by the slope
    of its own edge in the transient, and the stages' timing variances added. The
    cores' own noise (the Schmitt trigger's, the latch's and the flip-flops') is not in
    it."""
    found, sources = {}, []
    for block, stages in BLOCKS.items():
        rows = []
        for pin, output, _ in stages:
            tag = output.replace(".", "_")
            sigma_v, band, level = switching_noise(corner, block, pin, output, vctrl, trim, f"{name}_{tag}")
            rows.append((output, sigma_v, slopes[output], band, level))
        sigma_t = block_sigma([(sigma_v, slope) for _, sigma_v, slope, _, _ in rows])
        found[block] = (sigma_t, rows)
        sources.append(source(block, "in-band", "reference_phase", grid(), white_phase(sigma_t)))
    return sources, found
