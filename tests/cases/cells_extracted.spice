* kaudet_ota, extracted by Magic
.subckt kaudet_ota a b
.ends
.subckt kaudet_det a b
.ends
* kaudet_dac, extracted by Magic
.subckt kaudet_dac a b
.ends
