* The cells of bench pixel
* kaudet_ota, extracted by Magic
.subckt kaudet_ota a b
.ends
.subckt kaudet_det a b
.ends
