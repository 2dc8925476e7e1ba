* ota_op: operating point of every kaudet_ota device, a characterisation deck
Vdd vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vref vr 0 dc 0.375
Rref vr inp 1k
Ib ibias 0 dc 1u
Xota inp inn out 0 ibias vdda vddd 0 kaudet_ota
Lfb out inn 1e9
XCL out 0 cap_cmim w=18.2u l=18.2u
.control
set num_threads=1
op
show n : ids vgs vds vth vdss gm gds cgg igs igd igb
echo "x = 1"
.endc
.end
