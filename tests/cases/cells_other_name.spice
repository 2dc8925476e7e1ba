* The cells of bench pixel
* kaudet_det, extracted by Magic
.subckt kaudet_ota a b
.ends
