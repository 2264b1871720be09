* Clocked comparator with preamp, StrongARM latch and NAND SR latch
.subckt comparator inp inn clk out vdd vss

* clock buffer
xck1p clk_1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ small first stage on the 50 ohm line
xck1n clk_1 clk vss vss sg13_lv_nmos w=0.3u l=0.13u $ small first stage
xck2p clk_2 clk_1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ slow edges keep overshoot down
xck2n clk_2 clk_1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ slow edges keep overshoot down
xck3p reset clk_2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives tail and four reset gates
xck3n reset clk_2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives tail and four reset gates
* Slowed inner edges keep the Miller overshoot within the rails at 1.32 V.
xcc1 clk_1 vss cap_cmim w=3u l=3u $ 14 fF
xcc2 clk_2 vss cap_cmim w=3u l=3u $ 14 fF

* preamp bias
xpbd preamp_bias preamp_bias vdd vdd sg13_lv_pmos w=2u l=1u $ about 20 uA diode
xrpb preamp_bias vss vss rppd w=0.5u l=57.69u $ 30 kohm sets the preamp current

* preamp
* The preamp keeps the latch kickback off det and ref, which share one 5 ns filter each.
xpt preamp_tail preamp_bias vdd vdd sg13_lv_pmos w=2u l=1u $ 1:1 tail
xp1 preamp_n inp preamp_tail vdd sg13_lv_pmos w=16u l=1u $ 16 um2, about 0.8 mV pair sigma
xp2 preamp_p inn preamp_tail vdd sg13_lv_pmos w=16u l=1u $ matched to xp1
xrl1 preamp_n vss vss rppd w=0.5u l=57.69u $ 30 kohm, gain about 8
xrl2 preamp_p vss vss rppd w=0.5u l=57.69u $ 30 kohm
xbl1 preamp_n preamp_bias vdd vdd sg13_lv_pmos w=0.4u l=2u $ 2 uA keeps the idle side above vss
xbl2 preamp_p preamp_bias vdd vdd sg13_lv_pmos w=0.4u l=2u $ 2 uA, matched to xbl1
xch1 preamp_n vss cap_cmim w=9u l=9u $ 120 fF absorbs the latch kickback
xch2 preamp_p vss cap_cmim w=9u l=9u $ 120 fF

* strongarm latch
xtail tail reset vdd vdd sg13_lv_pmos w=2u l=0.13u $ clocked tail
xin1 stage_a preamp_p tail vdd sg13_lv_pmos w=4u l=0.5u $ 2 um2, offset divided by the preamp gain
xin2 stage_b preamp_n tail vdd sg13_lv_pmos w=4u l=0.5u $ matched to xin1
xcp1 latch_a latch_b stage_a vdd sg13_lv_pmos w=2u l=0.3u $ regeneration, L for matching
xcp2 latch_b latch_a stage_b vdd sg13_lv_pmos w=2u l=0.3u $ matched to xcp1
xcn1 latch_a latch_b vss vss sg13_lv_nmos w=1u l=0.3u $ regeneration, L for matching
xcn2 latch_b latch_a vss vss sg13_lv_nmos w=1u l=0.3u $ matched to xcn1
xrsa stage_a reset vss vss sg13_lv_nmos w=0.3u l=0.13u $ reset, minimum charge injection
xrsb stage_b reset vss vss sg13_lv_nmos w=0.3u l=0.13u $ reset
xrla latch_a reset vss vss sg13_lv_nmos w=0.3u l=0.13u $ reset
xrlb latch_b reset vss vss sg13_lv_nmos w=0.3u l=0.13u $ reset
* The stage nodes carry 24 fF so the input pair's channel charge cannot pull them below vss.
xcsa stage_a vss cap_cmim w=4u l=4u $ 24 fF
xcsb stage_b vss cap_cmim w=4u l=4u $ 24 fF
xcla latch_a vss cap_cmim w=3u l=3u $ 14 fF, same reason on the latch outputs
xclb latch_b vss cap_cmim w=3u l=3u $ 14 fF

* sr latch
xisp set_n latch_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ equal load on both latch sides
xisn set_n latch_b vss vss sg13_lv_nmos w=0.4u l=0.13u $ equal load on both latch sides
xicp clear_n latch_a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ equal load on both latch sides
xicn clear_n latch_a vss vss sg13_lv_nmos w=0.4u l=0.13u $ equal load on both latch sides
xq1p out set_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand pull-up
xq2p out out_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand pull-up
xq1n out set_n stack_q vss sg13_lv_nmos w=0.3u l=0.13u $ small top device, little charge into stack_q
xq2n stack_q out_n vss vss sg13_lv_nmos w=1u l=0.13u $ nand pull-down
* Dummy with source and drain on the stack node takes back the charge that xq2n releases on turn-off.
xqd stack_q out stack_q vss sg13_lv_nmos w=0.8u l=0.13u $ sized to cancel xq2n
xr1p out_n clear_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand pull-up
xr2p out_n out vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand pull-up
xr1n out_n clear_n stack_r vss sg13_lv_nmos w=0.3u l=0.13u $ as xq1n
xr2n stack_r out vss vss sg13_lv_nmos w=1u l=0.13u $ as xq2n
xrd stack_r out_n stack_r vss sg13_lv_nmos w=0.8u l=0.13u $ as xqd
* The stack nodes float whenever both pull-down devices are off, so they carry 14 fF to keep
* switching charge from pulling them below vss.
xcsq stack_q vss cap_cmim w=3u l=3u $ 14 fF
xcsr stack_r vss cap_cmim w=3u l=3u $ 14 fF
xwire out vss cap_cmim w=1.8u l=1.8u $ 5 fF estimated wire load to the adc_bridge
.ends comparator
