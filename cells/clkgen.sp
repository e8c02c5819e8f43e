.subckt clkgen clk ph p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* PULSE
* pulse is low from each rising clock edge until the ramp falls through the NAND threshold.
* One slow stage with a capacitor replaces a chain of long inverters, so few nodes move slowly.
xwidthn width_ramp clk vss vss sg13_lv_nmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak long NMOS discharges the ramp
xwidthp width_ramp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fast reset at the falling clock edge
xwidthc width_ramp vss cap_cmim w=10.7u l=10.7u $ 170 fF ramp capacitor
xpulsena pulse_s width_ramp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, wide for a fast fall
xpulsenb pulse clk pulse_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, wide for a fast fall
xpulsepa pulse width_ramp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the advance stage and two gates
xpulsepb pulse clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the advance stage and two gates

* ADVANCE
* sample goes low with pulse and window one advance later, and window returns high
* one advance before sample, so the top-plate phases enclose the bottom-plate ones.
xadvancen advance_ramp pulse vss vss sg13_lv_nmos w=0.5u l=1.7u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L 1.7 um balances the PMOS, so both edges are delayed alike
xadvancep advance_ramp pulse vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long PMOS sets the advance with xadvancec
xadvancec advance_ramp vss cap_cmim w=3.67u l=3.67u $ 20 fF ramp capacitor
xadvancesqn pulse_late advance_ramp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ squares up the ramp
xadvancesqp pulse_late advance_ramp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges
xsamplena sample_s pulse_late vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, drives both bottom-plate gates
xsamplenb sample_n pulse sample_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, drives both bottom-plate gates
xsamplepa sample_n pulse_late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives both bottom-plate gates
xsamplepb sample_n pulse vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives both bottom-plate gates
xwindowna window_n pulse_late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives both top-plate gates
xwindownb window_n pulse vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives both top-plate gates
xwindowpa window_s pulse_late vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair, four times the NMOS
xwindowpb window_n pulse window_s vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair, four times the NMOS

* PHASE SELECT
* ph is delayed until both sample and window are low, so the sampling edge never depends
* on the divider. The ramp drives the gates as select_n directly, because it only has to
* settle while the gates are closed.
xphasen select_n ph vss vss sg13_lv_nmos w=0.5u l=2.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L 2.3 um balances the PMOS, so both edges are delayed alike
xphasep select_n ph vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long PMOS sets the select delay with xphasec
xphasec select_n vss cap_cmim w=6.6u l=6.6u $ 65 fF ramp capacitor
xselectn select select_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two gates
xselectp select select_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS twice the NMOS for equal edges

* PHASE GATES
* The p1d and p2d gates must stay identical in size, pin order and load.
xgate1dna p1d_g select_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ sampling edge, matched with gate2d
xgate1dnb p1d_g sample_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ sampling edge, matched with gate2d
xgate1dpa gate1d_s select_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ series pair, twice the NMOS
xgate1dpb p1d_g sample_n gate1d_s vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ series pair, twice the NMOS
xgate2dna p2d_g select vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as gate1d
xgate2dnb p2d_g sample_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as gate1d
xgate2dpa gate2d_s select vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as gate1d
xgate2dpb p2d_g sample_n gate2d_s vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as gate1d
xgate1na p1_g select_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives the p1 and p1b drivers
xgate1nb p1_g window_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives the p1 and p1b drivers
xgate1pa gate1_s select_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as gate1d
xgate1pb p1_g window_n gate1_s vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as gate1d
xgate2na p2_g select vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as gate1
xgate2nb p2_g window_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as gate1
xgate2pa gate2_s select vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as gate1
xgate2pb p2_g window_n gate2_s vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as gate1

* OUTPUT DRIVERS
* Each complement is one stage after its gate and each true output two. The complement
* stage is made weaker to make up for the extra stage, so both edges cross together.
xp1true1n p1_t p1_g vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fanout 3.5 into the output stage
xp1true1p p1_t p1_g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS twice the NMOS for equal edges
xp1true2n p1 p1_t vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=2.38p ps=15.36u pd=15.36u $ 0.55 pF in 0.25 ns at tt
xp1true2p p1 p1_t vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=4.76p ad=4.76p ps=30.72u pd=30.72u $ PMOS twice the NMOS for equal edges
xp1compn p1b p1_g vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ weaker than the true stage, so p1b crosses with p1
xp1compp p1b p1_g vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 as=3.06p ad=3.06p ps=19.36u pd=19.36u $ PMOS twice the NMOS for equal edges

xp2true1n p2_t p2_g vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as p1
xp2true1p p2_t p2_g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as p1
xp2true2n p2 p2_t vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=2.38p ps=15.36u pd=15.36u $ as p1
xp2true2p p2 p2_t vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=4.76p ad=4.76p ps=30.72u pd=30.72u $ as p1
xp2compn p2b p2_g vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ as p1
xp2compp p2b p2_g vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 as=3.06p ad=3.06p ps=19.36u pd=19.36u $ as p1

xp1dtrue1n p1d_t p1d_g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fanout 4 into the output stage
xp1dtrue1p p1d_t p1d_g vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS twice the NMOS for equal edges
xp1dtrue2n p1d p1d_t vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.3 pF in 0.25 ns at tt
xp1dtrue2p p1d p1d_t vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ PMOS twice the NMOS for equal edges
xp1dcompn p1db p1d_g vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u $ weaker than the true stage, so p1db crosses with p1d
xp1dcompp p1db p1d_g vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u $ PMOS twice the NMOS for equal edges

xp2dtrue1n p2d_t p2d_g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as p1d
xp2dtrue1p p2d_t p2d_g vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as p1d
xp2dtrue2n p2d p2d_t vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as p1d
xp2dtrue2p p2d p2d_t vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ as p1d
xp2dcompn p2db p2d_g vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u $ as p1d
xp2dcompp p2db p2d_g vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u $ as p1d
.ends
