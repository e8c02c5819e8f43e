.subckt clkgen clk ph p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* CLOCK INPUT
xclkin1n clk_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small load on the clock line
xclkin1p clk_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges
xclkin2n clk_buf clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the width chain and one NAND input
xclkin2p clk_buf clk_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges

* PULSE
* The pulse is low from each rising clock edge for the delay of the width chain.
* Long channels give nanoseconds with few stages and track over the corners.
xwidth1n width1 clk_buf vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L 1 um sets about 0.5 ns a stage
xwidth1p width1 clk_buf vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges
xwidth2n width2 width1 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as width1
xwidth2p width2 width1 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as width1
xwidth3n width3 width2 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as width1
xwidth3p width3 width2 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as width1
xwidth4n width4 width3 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as width1
xwidth4p width4 width3 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as width1
xwidth5n width5 width4 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as width1
xwidth5p width5 width4 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as width1
xwidth6n width6 width5 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as width1
xwidth6p width6 width5 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as width1
xwidth7n clk_late_n width6 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as width1
xwidth7p clk_late_n width6 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as width1
xpulsena pulse_s clk_late_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, wide for a fast fall
xpulsenb pulse clk_buf pulse_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, wide for a fast fall
xpulsepa pulse clk_late_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the advance chain and two gates
xpulsepb pulse clk_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the advance chain and two gates

* ADVANCE
* sample goes low with pulse and window one advance later, and window returns high
* one advance before sample, so the top-plate phases enclose the bottom-plate ones.
xadvance1n advance1 pulse vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, light load
xadvance1p advance1 pulse vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges
xadvance2n advance2 advance1 vss vss sg13_lv_nmos w=0.5u l=1.1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L 1.1 um gives half the advance
xadvance2p advance2 advance1 vdd vdd sg13_lv_pmos w=1u l=1.1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges
xadvance3n advance3 advance2 vss vss sg13_lv_nmos w=0.5u l=1.1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L 1.1 um gives half the advance
xadvance3p advance3 advance2 vdd vdd sg13_lv_pmos w=1u l=1.1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges
xadvance4n pulse_late advance3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ restores a sharp edge
xadvance4p pulse_late advance3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges
xsamplena sample_s pulse_late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ modest, drives one inverter
xsamplenb sample_n pulse sample_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ modest, drives one inverter
xsamplepa sample_n pulse_late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ modest, drives one inverter
xsamplepb sample_n pulse vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ modest, drives one inverter
xsamplebufn sample sample_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives both bottom-plate gates
xsamplebufp sample sample_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS twice the NMOS for equal edges
xwindowna window_n pulse_late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the sample NAND
xwindownb window_n pulse vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the sample NAND
xwindowpa window_s pulse_late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the NMOS
xwindowpb window_n pulse window_s vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the NMOS
xwindowbufn window window_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives both top-plate gates
xwindowbufp window window_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS twice the NMOS for equal edges

* PHASE SELECT
* ph is delayed until both sample and window are low, so the sampling edge never
* depends on the divider and ph only chooses which phase falls.
xphase1n phase1 ph vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, light load
xphase1p phase1 ph vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges
xphase2n phase2 phase1 vss vss sg13_lv_nmos w=0.5u l=1.1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L 1.1 um, about 0.5 ns a stage
xphase2p phase2 phase1 vdd vdd sg13_lv_pmos w=1u l=1.1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges
xphase3n phase3 phase2 vss vss sg13_lv_nmos w=0.5u l=1.1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as phase2
xphase3p phase3 phase2 vdd vdd sg13_lv_pmos w=1u l=1.1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges
xphase4n phase4 phase3 vss vss sg13_lv_nmos w=0.5u l=1.1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as phase2
xphase4p phase4 phase3 vdd vdd sg13_lv_pmos w=1u l=1.1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges
xphase5n phase5 phase4 vss vss sg13_lv_nmos w=0.5u l=1.1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as phase2
xphase5p phase5 phase4 vdd vdd sg13_lv_pmos w=1u l=1.1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges
xphase6n phase6 phase5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, light load
xphase6p phase6 phase5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges
xselectn select phase6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two gates
xselectp select phase6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS twice the NMOS for equal edges
xselectnn select_n select vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two gates
xselectnp select_n select vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS twice the NMOS for equal edges

* PHASE GATES
* The p1d and p2d gates must stay identical in size, pin order and load.
xgate1dna gate1d_s select vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives the p1d driver inputs
xgate1dnb p1d_n sample gate1d_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives the p1d driver inputs
xgate1dpa p1d_n select vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ sampling edge, matched with gate2d
xgate1dpb p1d_n sample vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ sampling edge, matched with gate2d
xgate2dna gate2d_s select_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as gate1d
xgate2dnb p2d_n sample gate2d_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as gate1d
xgate2dpa p2d_n select_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as gate1d
xgate2dpb p2d_n sample vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as gate1d
xgate1na gate1_s select vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives the p1 driver inputs
xgate1nb p1_n window gate1_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives the p1 driver inputs
xgate1pa p1_n select vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as gate1d
xgate1pb p1_n window vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as gate1d
xgate2na gate2_s select_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as gate1
xgate2nb p2_n window gate2_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as gate1
xgate2pa p2_n select_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as gate1
xgate2pb p2_n window vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as gate1

* OUTPUT DRIVERS
* Each complement is taken two stages after the gate and each true output three, and
* a weak cross-coupled pair ties the inputs of the output stages, so both edges cross together.
xp1true1n p1_t1 p1_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ taper into the true path
xp1true1p p1_t1 p1_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ PMOS twice the NMOS for equal edges
xp1true2n p1_t2 p1_t1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fanout 3.5 into the output stage
xp1true2p p1_t2 p1_t1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS twice the NMOS for equal edges
xp1true3n p1 p1_t2 vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=2.38p ps=15.36u pd=15.36u $ 0.55 pF in 0.25 ns at tt
xp1true3p p1 p1_t2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=4.76p ad=4.76p ps=30.72u pd=30.72u $ PMOS twice the NMOS for equal edges
xp1comp1n p1_c1 p1_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sized so p1b crosses with p1
xp1comp1p p1_c1 p1_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS twice the NMOS for equal edges
xp1comp2n p1b p1_c1 vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=2.38p ps=15.36u pd=15.36u $ 0.55 pF in 0.25 ns at tt
xp1comp2p p1b p1_c1 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=4.76p ad=4.76p ps=30.72u pd=30.72u $ PMOS twice the NMOS for equal edges
xp1tie1n p1_c1 p1_t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, pulls the two paths together
xp1tie1p p1_c1 p1_t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges
xp1tie2n p1_t2 p1_c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, pulls the two paths together
xp1tie2p p1_t2 p1_c1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges

xp2true1n p2_t1 p2_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as p1
xp2true1p p2_t1 p2_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as p1
xp2true2n p2_t2 p2_t1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as p1
xp2true2p p2_t2 p2_t1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as p1
xp2true3n p2 p2_t2 vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=2.38p ps=15.36u pd=15.36u $ as p1
xp2true3p p2 p2_t2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=4.76p ad=4.76p ps=30.72u pd=30.72u $ as p1
xp2comp1n p2_c1 p2_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as p1
xp2comp1p p2_c1 p2_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as p1
xp2comp2n p2b p2_c1 vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=2.38p ps=15.36u pd=15.36u $ as p1
xp2comp2p p2b p2_c1 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=4.76p ad=4.76p ps=30.72u pd=30.72u $ as p1
xp2tie1n p2_c1 p2_t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as p1
xp2tie1p p2_c1 p2_t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as p1
xp2tie2n p2_t2 p2_c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as p1
xp2tie2p p2_t2 p2_c1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as p1
xp1dtrue1n p1d_t1 p1d_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ taper into the true path
xp1dtrue1p p1d_t1 p1d_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS twice the NMOS for equal edges
xp1dtrue2n p1d_t2 p1d_t1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fanout 2.7 into the output stage
xp1dtrue2p p1d_t2 p1d_t1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ PMOS twice the NMOS for equal edges
xp1dtrue3n p1d p1d_t2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.3 pF in 0.25 ns at tt
xp1dtrue3p p1d p1d_t2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ PMOS twice the NMOS for equal edges
xp1dcomp1n p1d_c1 p1d_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ sized so p1db crosses with p1d
xp1dcomp1p p1d_c1 p1d_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ PMOS twice the NMOS for equal edges
xp1dcomp2n p1db p1d_c1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 0.2 pF in 0.25 ns at tt
xp1dcomp2p p1db p1d_c1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.36u pd=11.36u $ PMOS twice the NMOS for equal edges
xp1dtie1n p1d_c1 p1d_t2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ weak, pulls the two paths together
xp1dtie1p p1d_c1 p1d_t2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ PMOS twice the NMOS for equal edges
xp1dtie2n p1d_t2 p1d_c1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ weak, pulls the two paths together
xp1dtie2p p1d_t2 p1d_c1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ PMOS twice the NMOS for equal edges

xp2dtrue1n p2d_t1 p2d_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as p1d
xp2dtrue1p p2d_t1 p2d_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as p1d
xp2dtrue2n p2d_t2 p2d_t1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as p1d
xp2dtrue2p p2d_t2 p2d_t1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as p1d
xp2dtrue3n p2d p2d_t2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as p1d
xp2dtrue3p p2d p2d_t2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ as p1d
xp2dcomp1n p2d_c1 p2d_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as p1d
xp2dcomp1p p2d_c1 p2d_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ as p1d
xp2dcomp2n p2db p2d_c1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as p1d
xp2dcomp2p p2db p2d_c1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.36u pd=11.36u $ as p1d
xp2dtie1n p2d_c1 p2d_t2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as p1d
xp2dtie1p p2d_c1 p2d_t2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as p1d
xp2dtie2n p2d_t2 p2d_c1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as p1d
xp2dtie2p p2d_t2 p2d_c1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as p1d
.ends
