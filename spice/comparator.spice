* Clocked comparator with preamp, StrongARM latch and NAND SR latch
.subckt comparator inp inn clk out vdd vss

* latch supply
* The clock buffer, latch and SR latch run at 95% of vdd. Their nodes ring up to 75 mV past
* their rails while switching, which from the full supply puts over 1.32 V across devices at ff_cold.
xsupply_top vdd vdd_latch vss rppd w=1u l=6.15u
xsupply_bottom vdd_latch vss vss rppd w=1u l=117u
xsupply_cap vdd_latch vss cap_cmim w=36u l=36u

* clock input
* The clock is divided in the same ratio, which keeps the first stage's gate from sitting a full vdd
* above its drain.
xclock_top clk clk_divided vss rppd w=0.5u l=3.85u
xclock_bottom clk_divided vss vss rppd w=0.5u l=73u

* clock buffer
xck1p clk_1 clk_divided vdd_latch vdd_latch sg13_lv_pmos w=0.6u l=0.13u
xck1n clk_1 clk_divided vss vss sg13_lv_nmos w=0.3u l=0.13u
xck2p clk_2 clk_1 vdd_latch vdd_latch sg13_lv_pmos w=0.6u l=0.13u
xck2n clk_2 clk_1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xck3p reset clk_2 vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u
xck3n reset clk_2 vss vss sg13_lv_nmos w=0.5u l=0.13u
* 6 fF slows the inner edges and their Miller overshoot
xcc1 clk_1 vss cap_cmim w=2u l=2u
xcc2 clk_2 vss cap_cmim w=2u l=2u

* preamp bias
xpbd preamp_bias preamp_bias vdd vdd sg13_lv_pmos w=2u l=1u
xrpb preamp_bias vss vss rppd w=0.5u l=57.69u

* preamp
* The preamp keeps the latch kickback off det and ref, which share one 5 ns filter each.
xpt preamp_tail preamp_bias vdd vdd sg13_lv_pmos w=2u l=1u
* 16 um2 for about 0.8 mV pair sigma
xp1 preamp_n inp preamp_tail vdd sg13_lv_pmos w=16u l=1u
xp2 preamp_p inn preamp_tail vdd sg13_lv_pmos w=16u l=1u
* 30 kohm, gain about 8
xrl1 preamp_n vss vss rppd w=0.5u l=57.69u
xrl2 preamp_p vss vss rppd w=0.5u l=57.69u
* 2 uA keeps the idle side above vss
xbl1 preamp_n preamp_bias vdd vdd sg13_lv_pmos w=0.4u l=2u
xbl2 preamp_p preamp_bias vdd vdd sg13_lv_pmos w=0.4u l=2u
xch1 preamp_n vss cap_cmim w=9u l=9u
xch2 preamp_p vss cap_cmim w=9u l=9u
* About 9 fF from reset cancels the common-mode kick of the latch's tail and stage nodes,
* which would otherwise pull the idle preamp output below vss at each reset.
xcancel_n reset preamp_n cap_cmim w=2.5u l=2.5u
xcancel_p reset preamp_p cap_cmim w=2.5u l=2.5u

* strongarm latch
xtail tail reset vdd_latch vdd_latch sg13_lv_pmos w=2u l=0.13u
* 2 um2, its offset divided by the preamp gain
xin1 stage_a preamp_p tail vdd_latch sg13_lv_pmos w=4u l=0.5u
xin2 stage_b preamp_n tail vdd_latch sg13_lv_pmos w=4u l=0.5u
xcp1 latch_a latch_b stage_a vdd_latch sg13_lv_pmos w=2u l=0.3u
xcp2 latch_b latch_a stage_b vdd_latch sg13_lv_pmos w=2u l=0.3u
xcn1 latch_a latch_b vss vss sg13_lv_nmos w=1u l=0.3u
xcn2 latch_b latch_a vss vss sg13_lv_nmos w=1u l=0.3u
xrsa stage_a reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xrsb stage_b reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xrla latch_a reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xrlb latch_b reset vss vss sg13_lv_nmos w=0.3u l=0.13u
* 24 fF, so the input pair's channel charge cannot pull the stage nodes far below vss
xcsa stage_a vss cap_cmim w=4u l=4u
xcsb stage_b vss cap_cmim w=4u l=4u

* sr latch
xisp set_n latch_b vdd_latch vdd_latch sg13_lv_pmos w=0.6u l=0.13u
xisn set_n latch_b vss vss sg13_lv_nmos w=0.4u l=0.13u
xicp clear_n latch_a vdd_latch vdd_latch sg13_lv_pmos w=0.6u l=0.13u
xicn clear_n latch_a vss vss sg13_lv_nmos w=0.4u l=0.13u
xq1p out set_n vdd_latch vdd_latch sg13_lv_pmos w=0.6u l=0.13u
xq2p out out_n vdd_latch vdd_latch sg13_lv_pmos w=0.6u l=0.13u
xq1n out set_n stack_q vss sg13_lv_nmos w=0.3u l=0.13u
xq2n stack_q out_n vss vss sg13_lv_nmos w=1u l=0.13u
xr1p out_n clear_n vdd_latch vdd_latch sg13_lv_pmos w=0.6u l=0.13u
xr2p out_n out vdd_latch vdd_latch sg13_lv_pmos w=0.6u l=0.13u
xr1n out_n clear_n stack_r vss sg13_lv_nmos w=0.3u l=0.13u
xr2n stack_r out vss vss sg13_lv_nmos w=1u l=0.13u
* The stack nodes float while both pull-downs are off. Each dummy takes back the channel charge
* that the lower device releases at turn-off, and 14 fF holds what is left.
xqd stack_q out stack_q vss sg13_lv_nmos w=0.8u l=0.13u
xrd stack_r out_n stack_r vss sg13_lv_nmos w=0.8u l=0.13u
xcsq stack_q vss cap_cmim w=3u l=3u
xcsr stack_r vss cap_cmim w=3u l=3u

* estimated wire load to the adc_bridge
xwire out vss cap_cmim w=1.8u l=1.8u
.ends comparator
