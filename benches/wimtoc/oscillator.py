# ----------------------------------------------------------------------------
# oscillator.py: frequency of the band-switched ring at one setting
# ----------------------------------------------------------------------------

from . import circuit, measure, run

STOP, STEP, SETTLE = 12e-9, 2e-12, 3e-9
PRESET = {"vc": 1, "low": 2, "high": 3}


def _frequency(corner, name, body, temp, signals=("vco_out",)):
    text = run.deck(corner, name, body + circuit.transient(STOP, STEP, list(signals), f"{name}.txt"), temp=temp)
    run.ngspice(corner, name, text, STOP)
    time, waves = measure.read_wrdata(corner.folder / f"{name}.txt", len(signals))
    return measure.frequency(measure.crossings(time, waves[0], corner.vdd / 2), SETTLE), waves


def band_frequency(corner, band, vctrl, temp=None):
    """Frequency at a band code with vctrl held by a source."""
    name = f"band{band:02d}_v{round(vctrl * 1000)}" + (f"_t{temp:g}" if temp is not None else "")
    return _frequency(corner, name, circuit.vco_stage(band, f"vctrl    vctrl 0 {vctrl}"), temp)[0]


def preset_frequency(corner, band, level, temp=None):
    """(frequency, vctrl) with vctrl and the filter held by vc_ref at a preset level."""
    name = f"preset_band{band:02d}_{level}" + (f"_t{temp:g}" if temp is not None else "")
    hold = f"""
{circuit.bits("preset", PRESET[level], 2)}
{circuit.bits("rsel", 0, 2)}
xvcref   preset1 preset0 vctrl c1top nbias pbias vdd 0 vc_ref
xlpf     vctrl c1top rsel1 rsel0 vdd 0 lpf
"""
    body = circuit.vco_stage(band, hold)
    frequency, (_, vctrl) = _frequency(corner, name, body, temp, ("vco_out", "vctrl"))
    return frequency, float(vctrl[-1])
