* The cells of bench pixel
* kaudet_ota, extracted by Magic
.subckt kaudet_ota a b
.ends
* kaudet_det
.subckt kaudet_det a b
.ends
* kaudet_dac, extracted by Magic
.subckt kaudet_dac a b
.ends
