.subckt clkgen clk ph p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* PULSE
* pulse is low from each rising clock edge until the ramp falls through the NAND threshold.
* The ramp only discharges once pulse_late has fallen, so the gap between the phases is
* the ramp time alone and the advance does not eat into it. The discharge runs through
* rppd, so the ramp time follows R C and not the MOS corner.
xwidthr width_ramp width_tail vss rppd w=0.5u l=31.5u $ 16.5 kohm, sets the gap with xwidthc
xwidthn width_tail clk width_foot vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switch, its on-resistance small beside the resistor
xwidthna width_foot late_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ starts the discharge when pulse_late falls
xwidthnb width_foot pulse vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ keeps it running after pulse returns, so the ramp never floats mid-way
xwidthp width_ramp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fast reset at the falling clock edge
xwidthc width_ramp vss cap_cmim w=11.4u l=11.4u $ 197 fF ramp capacitor
xpulsena pulse_s width_ramp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak series pair, so the threshold stays near vdd/2 at every corner
xpulsenb pulse_raw clk pulse_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak series pair, so the threshold stays near vdd/2 at every corner
xpulsepa pulse_raw width_ramp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ eight times the series pair
xpulsepb pulse_raw clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds pulse_raw high while clk is low
xpulsebufan pulse_n pulse_raw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ the skewed NAND only drives this inverter
xpulsebufap pulse_n pulse_raw vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges
xpulsebufbn pulse pulse_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the advance stage, the discharge and two gates
xpulsebufbp pulse pulse_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS twice the NMOS for equal edges

* ADVANCE
* sample goes low with pulse and window one advance later, and window returns high
* one advance before sample, so the top-plate phases enclose the bottom-plate ones.
xadvancen advance_ramp pulse vss vss sg13_lv_nmos w=0.5u l=1.7u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L 1.7 um balances the PMOS, so both edges are delayed alike
xadvancep advance_ramp pulse vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long PMOS sets the advance with xadvancec
xadvancec advance_ramp vss cap_cmim w=3.67u l=3.67u $ 20 fF ramp capacitor
xadvancesqn pulse_late advance_ramp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ squares up the ramp
xadvancesqp pulse_late advance_ramp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges
xlaten late_n pulse_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gates the ramp discharge
xlatep late_n pulse_late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges
xsamplena sample_s pulse_late vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, drives both bottom-plate gates
xsamplenb sample_n pulse sample_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, drives both bottom-plate gates
xsamplepa sample_n pulse_late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives both bottom-plate gates
xsamplepb sample_n pulse vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives both bottom-plate gates
xwindowna window_n pulse_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives two inverters
xwindownb window_n pulse vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives two inverters
xwindowpa window_s pulse_late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, four times the NMOS
xwindowpb window_n pulse window_s vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, four times the NMOS

* GAP
* block keeps the top-plate gates shut from window_n rising until one slow stage after it
* falls. gap opens the select latch only once p1 and p2 have both fallen, and closes as
* soon as window_n falls, so it always lies inside block.
xwindown window window_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives three gates
xwindowp window window_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS twice the NMOS for equal edges
xlagn window_lag window_n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow stage, holds block past the closing of gap
xlagp window_lag window_n vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ slow stage, holds block past the closing of gap
xblockna block_s window vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, drives both top-plate gates
xblocknb block window_lag block_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, drives both top-plate gates
xblockpa block window vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives both top-plate gates
xblockpb block window_lag vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives both top-plate gates
xgapna gap window vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the latch clocks
xgapnb gap p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the latch clocks
xgapnc gap p2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the latch clocks
xgappa gap_s1 window vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series triple, four times the NMOS
xgappb gap_s2 p1 gap_s1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series triple, four times the NMOS
xgappc gap p2 gap_s2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series triple, four times the NMOS
xgapinvn gap_n gap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ latch clock complement
xgapinvp gap_n gap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ latch clock complement

* SELECT LATCH
* ph changes half a period before the gap, so select only ever moves while every phase is off.
xlatchpa latch_ps ph vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ clocked inverter, input
xlatchpb select_n gap_n latch_ps vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ clocked inverter, input
xlatchnb select_n gap latch_ns vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, input
xlatchna latch_ns ph vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, input
xkeeppa keep_ps select vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, feedback
xkeeppb select_n gap keep_ps vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, feedback
xkeepnb select_n gap_n keep_ns vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, feedback
xkeepna keep_ns select vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, feedback
xselectn select select_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two gates and the feedback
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
xgate1nb p1_g block vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives the p1 and p1b drivers
xgate1pa gate1_s select_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as gate1d
xgate1pb p1_g block gate1_s vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as gate1d
xgate2na p2_g select vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as gate1
xgate2nb p2_g block vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as gate1
xgate2pa gate2_s select vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as gate1
xgate2pb p2_g block gate2_s vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as gate1

* OUTPUT DRIVERS
* Each complement is one stage after its gate and each true output two. The complement
* stage is made weaker to make up for the extra stage, so both edges cross together.
* p1 and p2 fall and p1b and p2b rise slowly on purpose. The bottom plates have sampled by
* then, and a slow edge lets the input switches return most of their channel charge to the
* source instead of the floating top plate.
xp1true1n p1_t p1_g vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fanout 3.5 into the output stage
xp1true1p p1_t p1_g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS twice the NMOS for equal edges
xp1true2n p1 p1_t vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ slow fall, so the input switches release their charge to the source
xp1true2p p1 p1_t vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=4.76p ad=4.76p ps=30.72u pd=30.72u $ PMOS twice the NMOS for equal edges
xp1compn p1b p1_g vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ weaker than the true stage, so p1b crosses with p1
xp1compp p1b p1_g vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ slow rise, as p1 falls

xp2true1n p2_t p2_g vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as p1
xp2true1p p2_t p2_g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as p1
xp2true2n p2 p2_t vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as p1
xp2true2p p2 p2_t vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=4.76p ad=4.76p ps=30.72u pd=30.72u $ as p1
xp2compn p2b p2_g vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ as p1
xp2compp p2b p2_g vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as p1

xp1dtrue1n p1d_t p1d_g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fanout 4 into the output stage
xp1dtrue1p p1d_t p1d_g vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS twice the NMOS for equal edges
xp1dtrue2n p1d p1d_t vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.3 pF in 0.25 ns at tt
xp1dtrue2p p1d p1d_t vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ PMOS twice the NMOS for equal edges
xp1dcompn p1db p1d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ from p1d itself, so the PMOS of each X switch opens after its NMOS
xp1dcompp p1db p1d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS twice the NMOS for equal edges

xp2dtrue1n p2d_t p2d_g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as p1d
xp2dtrue1p p2d_t p2d_g vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as p1d
xp2dtrue2n p2d p2d_t vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as p1d
xp2dtrue2p p2d p2d_t vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ as p1d
xp2dcompn p2db p2d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as p1d
xp2dcompp p2db p2d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as p1d

* WIRING
* wire estimate; the top-plate phases run across dsh, hpnet and cmfb, the bottom-plate
* phases across dsh only
cwp1 p1 vss 100f
cwp1b p1b vss 100f
cwp2 p2 vss 100f
cwp2b p2b vss 100f
cwp1d p1d vss 60f
cwp1db p1db vss 60f
cwp2d p2d vss 60f
cwp2db p2db vss 60f

.ends
