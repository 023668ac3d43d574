* Reference ladder

.subckt ladder VDD VSS VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15

* segments from VREFN up
xr1 TAP1 VREFN VSS rppd w=4u l=2.84u b=0 $ 200 ohm at typ, 4 um wide for matching
xr2 TAP2 TAP1 VSS rppd w=4u l=2.84u b=0
xr3 TAP3 TAP2 VSS rppd w=4u l=2.84u b=0
xr4 TAP4 TAP3 VSS rppd w=4u l=2.84u b=0
xr5 TAP5 TAP4 VSS rppd w=4u l=2.84u b=0
xr6 TAP6 TAP5 VSS rppd w=4u l=2.84u b=0
xr7 TAP7 TAP6 VSS rppd w=4u l=2.84u b=0
xr8 TAP8 TAP7 VSS rppd w=4u l=2.84u b=0
xr9 TAP9 TAP8 VSS rppd w=4u l=2.84u b=0
xr10 TAP10 TAP9 VSS rppd w=4u l=2.84u b=0
xr11 TAP11 TAP10 VSS rppd w=4u l=2.84u b=0
xr12 TAP12 TAP11 VSS rppd w=4u l=2.84u b=0
xr13 TAP13 TAP12 VSS rppd w=4u l=2.84u b=0
xr14 TAP14 TAP13 VSS rppd w=4u l=2.84u b=0
xr15 TAP15 TAP14 VSS rppd w=4u l=2.84u b=0
xr16 VREFP TAP15 VSS rppd w=4u l=2.84u b=0

* reference decoupling at the pins
* The ends are driven through the bench's source resistance, and without a capacitor their nodes are so fast
* that the transient solver stalls on them at fast_cold.
xcp VREFP VSS cap_cmim w=14u l=14u $ about 0.3 pF
xcn VREFN VSS cap_cmim w=14u l=14u $ about 0.3 pF

* tap wires to two preamps each
* The taps carry no decoupling capacitors. A common kick from the preamps excites the slowest mode of the
* string, about R C / pi^2 of the whole ladder (2 ns with 0.3 pF a tap), while the bare taps come back within 0.5 mV in 1.6 to 2.3 ns (review/ladder_taps.sp at the crossings).
cwire_tap1 TAP1 VSS 15f $ wire load, tap to preamps k and 16-k
cwire_tap2 TAP2 VSS 15f
cwire_tap3 TAP3 VSS 15f
cwire_tap4 TAP4 VSS 15f
cwire_tap5 TAP5 VSS 15f
cwire_tap6 TAP6 VSS 15f
cwire_tap7 TAP7 VSS 15f
cwire_tap8 TAP8 VSS 15f
cwire_tap9 TAP9 VSS 15f
cwire_tap10 TAP10 VSS 15f
cwire_tap11 TAP11 VSS 15f
cwire_tap12 TAP12 VSS 15f
cwire_tap13 TAP13 VSS 15f
cwire_tap14 TAP14 VSS 15f
cwire_tap15 TAP15 VSS 15f

.ends ladder
