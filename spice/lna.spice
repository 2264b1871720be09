* LNA: core, band bank and the lumped coils
.subckt lna rf_p rf_n out_p out_n band0 band1 vb_cg lna_low vdd vss
xcore rf_p rf_n out_p out_n vb_cg lna_low vdd vss lna_core
xbank out_p out_n band0 band1 vdd vss lna_bank

* input coils resonate the source node and carry the CG current
xlin_p rf_p vss coil l=4.5n
xlin_n rf_n vss coil l=4.5n

* tank coils to vdd
* 5 nH: the same peak tank impedance at a loaded Q of 4 in place of 6.5, and less MIM in the
* tank, so the passive corners move each code less and cost less at its far edge
xlt_p vdd out_p coil l=5n
xlt_n vdd out_n coil l=5n
.ends lna
