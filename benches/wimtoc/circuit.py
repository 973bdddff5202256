# ----------------------------------------------------------------------------
# circuit.py: stimulus lines shared by the command benches
# ----------------------------------------------------------------------------


def bits(name, code, width):
    """Sources holding a digital code on nodes name0, name1 ... at the supply."""
    if not 0 <= code < 1 << width:
        raise ValueError(f"{name} code {code} does not fit {width} bits")
    return "\n".join(f"v{name}{bit} {name}{bit} 0 {{{'vdd' if code >> bit & 1 else '0'}}}" for bit in range(width))


def vco_stage(band, hold):
    """The oscillator at a band code, loaded by its next stages, with vctrl held by the lines hold."""
    return f"""
vdd      vdd 0 {{vdd}}
vbias    bias_en 0 {{vdd}}
ven      vco_en 0 pwl(0 0 100p 0 120p {{vdd}})
{bits("band", band, 4)}
{hold.strip()}
xvco     vctrl band3 band2 band1 band0 bias_en vco_en vco_out nbias pbias vdd 0 vco
xdiv2    vco_out vco_en d2 vdd 0 div2_tspc
xout     vco_out vdd ck_out vdd 0 out_buf
cload    ck_out 0 {{50f*cscale}}
{bias_nodeset()}
"""


def transient(stop, step, signals, data="wave.txt", uic=False):
    """A transient that writes the signals and the last time point for the log check."""
    return f"""
.tran {step} {stop} 0 {step}{" uic" * uic}
.control
run
wrdata {data} {' '.join(f'v({signal})' for signal in signals)}
let endtime = time[length(time)-1]
echo ENDTIME = $&endtime
.endc
"""


def bias_nodeset(prefix=""):
    """Start the operating point near the bias core's working state, away from its zero-current one."""
    return f".nodeset v({prefix}nbias)=0.47 v({prefix}pbias)=0.38"
