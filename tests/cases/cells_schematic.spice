.subckt kaudet_ota a b
* a comment, extracted by hand
.ends
