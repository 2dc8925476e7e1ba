* The cells of bench pixel
* kaudet_ota
.subckt kaudet_ota a b
* a comment, extracted by hand
.ends
