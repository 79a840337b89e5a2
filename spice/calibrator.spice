* calibrator

.subckt calibrator vrefp vrefn code0 code1 code2 code3 code4 rep_en rep_enn chop chopn
+ precharge prechargen mode moden strobe vcm pbias cmp cmcr_drive cmcr vdd vss

* REFERENCE TAPS
xladder vrefp vrefn tapp tapn rep_en vdd vss ref_ladder

* INPUT CHOP
xchop_in1 tapp rip chopn chop vdd vss switch_tg
xchop_in2 tapn rin chopn chop vdd vss switch_tg
xchop_in3 tapn rip chop chopn vdd vss switch_tg
xchop_in4 tapp rin chop chopn vdd vss switch_tg

* REPLICA
* The CMFB output (cmcr_drive) and the source gate (cmcr) are separate ports so the
* cmfb bench can break the loop between them. larkgm joins them.
xreplica rip rin rop ron cmcr pbias rep_en mode code0 code1 code2 code3 code4 vdd vss transconductor
xcmfbr rop ron vcm cmcr_drive pbias rep_en vdd vss cmfb

* OUTPUT CHOP
* chop swaps the replica's inputs and outputs together, so its offset integrates to zero
xchop_out1 rop capa chopn chop vdd vss switch_tg
xchop_out2 ron capb chopn chop vdd vss switch_tg
xchop_out3 rop capb chop chopn vdd vss switch_tg
xchop_out4 ron capa chop chopn vdd vss switch_tg

* INTEGRATING CAPACITOR
* 162 units (40.5 pF drawn), set from calibrate runs at the three corners and
* four crossings with every analog cell extracted, so that the trim rounds to
* the nearest code. The chop reverses the replica's Miller capacitors, so they
* add nothing here. The transconductor's mirror pole (about 8 us) costs the
* replica charge at the chop and raises the filter's Q, which alone calls for
* 40.5 pF on the schematic. The extracted C_rep reads 2.3 percent above its
* drawn value, as C1 and C2 do.
xcrep capa capb vss integrator_crep

* PRECHARGE
* -Vref across C_rep in ECG mode and -Vs from the taps in EEG mode, so the
* threshold halves with the replica's Gm. The precharge switch stays next to
* C_rep, so its charge injection is the same in both modes.
xpre_a capa prea precharge prechargen vdd vss switch_tg
xpre_b capb preb precharge prechargen vdd vss switch_tg
xref_a prea vrefn moden mode vdd vss switch_tg
xref_b preb vrefp moden mode vdd vss switch_tg
xtap_a prea tapn mode moden vdd vss switch_tg
xtap_b preb tapp mode moden vdd vss switch_tg

* DECISION
xcomparator capa capb strobe cmp cmpn vdd vss strongarm

.ends
