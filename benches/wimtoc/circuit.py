# ----------------------------------------------------------------------------
# circuit.py: stimulus lines shared by the command benches
# ----------------------------------------------------------------------------

PRESET_BITS = 6
PRESET_SPAN = 16         # k runs from -16 to +16, sent as k + 16


def bits(name, code, width):
    """Sources holding a digital code on nodes name0, name1 ... at the supply."""
    if not 0 <= code < 1 << width:
        raise ValueError(f"{name} code {code} does not fit {width} bits")
    return "\n".join(f"v{name}{bit} {name}{bit} 0 {{{'vdd' if code >> bit & 1 else '0'}}}" for bit in range(width))


def preset_code(k):
    """The preset word of vc_ref for a frequency preset k."""
    if not -PRESET_SPAN <= k <= PRESET_SPAN:
        raise ValueError(f"preset k = {k} is outside -{PRESET_SPAN} to +{PRESET_SPAN}")
    return k + PRESET_SPAN


def preset_word():
    """The nodes of the preset word, most significant bit first."""
    return " ".join(f"preset{bit}" for bit in reversed(range(PRESET_BITS)))


def preset_hold(k, rsel=0):
    """vc_ref holding vctrl and both plates of the filter at preset k, pump off."""
    return f"""
vpre_en  pre_en 0 {{vdd}}
vcp_en   cp_en 0 0
{bits("preset", preset_code(k), PRESET_BITS)}
{bits("rsel", rsel, 2)}
xvcref   pre_en {preset_word()} cp_en vctrl c1top nbias pbias vdd 0 vc_ref
xlpf     vctrl c1top rsel1 rsel0 vdd 0 lpf
"""


# The operating point with vc_ref holding the filter converges or fails by chance on
# vc_ref's amplifier (at 0, 25 or 100 C with one nodeset, not with another), so a run
# whose operating point fails is repeated with the next aid. A 1 to 10 Gohm shunt on
# every node leaks under 0.4 nA from vctrl against microamperes of drive.
OPERATING_POINT_AIDS = ("", ".option rshunt=1e10", ".option rshunt=1e9",
                        ".option rshunt=1e10 gmin=1e-11", ".option rshunt=1e9\n.nodeset v(vctrl)=0.3 v(c1top)=0.3")

# The loop's decks on KLU start with a 1 Tohm shunt on every node, which its operating
# point needs and which leaks some 0.3 pA from each filter plate. With the 10 Gohm shunt
# of the first aid above the tt settling run entered +-50 ps 30.2 ns after release, against
# 38.2 ns on Sparse without a shunt, and with 1 Tohm its first three errors were within
# 0.05 ps of Sparse's.
LOOP_AIDS = (".option rshunt=1e12",) + OPERATING_POINT_AIDS[1:]

# The divider latency runs (the ring, div2_tspc and the whole div_prog on KLU): gmin
# stepping failed on div_prog's kit cells at tt, where an operating point took 23 s of
# CPU through it and 2 s by source stepping alone, so source stepping goes first.
LATENCY_AIDS = (".option gminsteps=0",) + OPERATING_POINT_AIDS

# KLU for the loop's decks, the divider latency run, the top band's divider run and the
# standby case: the kit cells' extracted nets give them thousands of equations, which
# KLU solves in 0.55 to 0.7 of the CPU of the default Sparse solver. The oscillator decks
# and the out_buf sweep ran no faster on it, and the PFD release deck stopped on a time
# step. Its operating point failed without aid where Sparse's had converged (the settling
# run at every corner, release_open at tt and ff), so every deck here that takes it runs
# with operating point aids; the divider release deck sets KLU itself and starts from
# source stepping (benches/div_first_count.spice).
KIT_SOLVER = ".option klu"


def vco_stage(band, hold, ring_enable=None):
    """The oscillator with its bias core, loaded by its next stages, with the band code
    as a number or as lines driving band3 to band0 and vctrl held by the lines hold.
    The ring has a supply of its own, vring, whose current gives the ring's power.

    With ring_enable, a source waveform such as pwl(...), ring5 and out_buf take their
    enable from a node ring_en of their own, as they share the chip's vco_en, while
    band_dac, vco_gm and div2_tspc stay on vco_en."""
    code = bits("band", band, 4) if isinstance(band, int) else band.strip()
    enable, source = "vco_en", ""
    if ring_enable is not None:
        enable, source = "ring_en", f"vring_en ring_en 0 {ring_enable}\n"
    return f"""
vdd      vdd 0 {{vdd}}
vring    vdd_ring 0 {{vdd}}
ven      vco_en 0 pwl(0 0 100p 0 120p {{vdd}})
{source}{code}
{hold.strip()}
{bias_core()}
xdac     band0 band1 band2 band3 vco_en 0 nbias itune vdd 0 band_dac
xgm      vctrl vco_en itune vdd 0 vco_gm
xring    itune {enable} vco_out vdd_ring 0 ring5
xdiv2    vco_out vco_en d2 vdd 0 div2_tspc
xout     vco_out vdd {enable} ck_out vdd 0 out_buf
cload    ck_out 0 {{50f*cscale}}
"""


def transient(stop, step, signals, data="wave.txt", uic=False):
    """A transient that keeps and writes only the signals (node names, or vectors such as
    i(vring) as they are), and the last time point for the log check."""
    vectors = " ".join(signal if "(" in signal else f"v({signal})" for signal in signals)
    return f"""
.save {vectors}
.tran {step:.4g} {stop:.6g} 0 {step:.4g}{" uic" * uic}
.control
run
wrdata {data} {vectors}
let endtime = time[length(time)-1]
echo ENDTIME = $&endtime
.endc
"""


D2_LOADS = 4    # div_prog's flip-flops clocked by d2


def d2_loads():
    """Kit flip-flops whose clock pins stand for div_prog's load on d2."""
    return "\n".join(f"xd2load{index} 0 vdd d2 0 vdd vdd d2_q{index} DFFASRHQNx1_ASAP7_75t_L" for index in range(D2_LOADS))


def bias_core():
    """bias_tc enabled, its outputs on nbias and pbias, started near its working state."""
    return f"""vbias    bias_en 0 {{vdd}}
xbias    bias_en nbias pbias vdd 0 bias_tc
{bias_nodeset()}"""


def bias_nodeset(prefix=""):
    """Start the operating point near the bias core's working state, away from its zero-current one."""
    return f".nodeset v({prefix}nbias)=0.47 v({prefix}pbias)=0.38"
