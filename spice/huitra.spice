* Huitra switched-current sample memory, IHP SG13G2
* The blocks' netlists are built by make from xschem/ and rtl/.
.include ../build/seq/huitra_seq.spice
.include ../build/xschem/huitra_pdn.spice
.include ../build/xschem/huitra_phases.spice
.include ../build/xschem/huitra_bias.spice
.include ../build/xschem/huitra_dcell.spice

.subckt huitra in out iref clk pd ready vdd33 vdd12 vss
* wake-up sequencer, 1.2 V kit cells
xseq clk pd bias_en s1 s2 s3 ready vdd12 vss huitra_seq
* analog power-down
xpdn bias_en pd33 pd33b vdd12 vdd33 vss huitra_pdn
* switch phases
xphases s2 s3 pd33 pa pab pae pb pbb pbe vdd12 vdd33 vss huitra_phases
* bias from iref
xbias iref pd33 pd33b vbp vbn vdd33 vss huitra_bias
* double cell
xcore in out pa pab pae pb pbb pbe pd33 vbp vbn vdd33 vss huitra_dcell
.ends huitra
