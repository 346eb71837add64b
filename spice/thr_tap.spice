* thr_tap: calibration threshold divider with kickback decap

.subckt thr_tap VREFH VREFL TAP VSS alpha=0.5382

* Tap ratio alpha = (V(TAP) - VREFL)/(VREFH - VREFL), set by the default
* above from make tap-ratio. A calibration trial at tt, started from the real
* reset level, puts BB at the strobe at 0.6264 V for the target time constant
* and 4.4 mV lower per trim step. The comparator trips 2.5 mV below TAP, so TAP
* sits at 0.6267 V for a trip half a step below the target point.
* Two rppd of equal width share 858 um between them, 111 kOhm in all. Their
* equal end resistances shift the ratio by under 0.01% and track across
* corners. We keep to two devices because every rppd is an OSDI
* instance that the tone transient evaluates at each step.
.param ltotal=858u
xup VREFH TAP VSS rppd w=2u l={ltotal*(1 - alpha)}
xlo TAP VREFL VSS rppd w=2u l={ltotal*alpha}

* 18 pF takes the comparator's decision charge (about 320 fC, back within 2 ns
* through the self-timed reset), so TAP is 0.02 mV off at the next strobe
xdecap TAP VSS cap_cmim w=25.77u l=25.77u m=18

.ends thr_tap
