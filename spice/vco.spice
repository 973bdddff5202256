* ----------------------------------------------------------------------------
* vco.spice: band-switched current-starved ring oscillator
* ----------------------------------------------------------------------------
* The band current and the fine current both sink from the ring's PMOS diode
* (node itune), so f = K_f (4 I_u (2 + band) + I_fine): four bias units make one
* ring unit, for the ring's jitter. tune_en switches both sinks and vco_en the
* ring alone: the release stops the ring with its diode still carrying the tuning
* current, so that it restarts at speed on one reference edge. bias_tc stays on in
* standby for the pump and vc_ref.
* track puts the band DAC's gate filter in while the loop is closed. While it is
* low (reset, calibration, standby) the filter is bypassed, so its capacitor is
* charged before the release and the counts see the same DC as tracking.

.subckt vco vctrl band3 band2 band1 band0 bias_en tune_en vco_en vco_out nbias pbias track vdd vss
xbias  bias_en nbias pbias vdd vss                                bias_tc
xdac   band0 band1 band2 band3 tune_en track nbias itune vdd vss  band_dac
xgm    vctrl tune_en itune vdd vss                                vco_gm
xring  itune vco_en vco_out vdd vss                               ring5
.ends vco
