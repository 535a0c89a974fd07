* the driven input through source_ohm (20 Ohm, the most the product allows), in1 otherwise tied
* to vcm (in1_offset away), in2 and in3 to vss
.param source_ohm = 20
.param in1_offset = 0
vin1 source1 vcm dc {in1_offset} ac {drive1}
rin1 source1 in1 {drive1 ? source_ohm : 1e-3}
vin2 source2 0 dc 0 ac {drive2}
rin2 source2 in2 {drive2 ? source_ohm : 1e-3}
vin3 source3 0 dc 0 ac {drive3}
rin3 source3 in3 {drive3 ? source_ohm : 1e-3}
