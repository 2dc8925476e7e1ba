#!/usr/bin/env python3
"""Write the cancelling DAC's netlist, ip/kaudet_dac.sp, and its two bench variants.

The arrays are regular, with each device its own mismatch draw, so a script writes them. The
variants in benches/kaudet_dac_variants.inc leave the units out or open the source servos'
loops, and differ from the cell only where dac() says. Run it from the project root as
python3 scripts/gen_dac.py after an edit."""
import sys

# pMOS element (um), a unit is one device six elements long
WP, LP, SP = 1.0, 18.0, 6
# nMOS element (um), a unit is eight in series
WN, LN, SN = 0.5, 28.0, 8
PP = 173                      # pMOS reference elements in parallel
PN = 124                      # nMOS reference elements in parallel
WS, LS = 0.15, 0.13           # nMOS steering switch
GROUPS = [("4", 16), ("3", 8), ("2", 4), ("1", 2), ("0", 1), ("h", 1)]
# bench variants' wire loads (fF), from the drawn kaudet_dac's extraction at tt
# Each net keeps its capacitance to the nets it couples to most and the rest goes to VSS. The
# bias nets and vh come from the R22 redraw, with vh's share on the switch gate lines put to
# VSS. The unit drains, inn, dump, vsp and vsn to VSS come from the drawing before. ib_dac's
# and gn's own loads come from the drawing with wide gate diode elements (doc/failures.md, 53).
LOADS = [("ib_dac", "VDDA", 3051), ("ib_dac", "VSS", 320), ("gn", "VSS", 2290),
         ("gn", "VDDA", 38), ("gn", "gnm", 20), ("xp", "ib_dac", 102), ("xp", "vsp", 31),
         ("xp", "VDDA", 47), ("xp", "VSS", 40), ("vsp", "VDDA", 202), ("vsp", "ib_dac", 125),
         ("vsp", "VSS", 75), ("xn", "gn", 93), ("xn", "vsn", 43), ("xn", "VDDA", 19),
         ("xn", "VSS", 100), ("vsn", "gn", 113), ("vsn", "VSS", 300), ("vh", "VDDA", 45),
         ("vh", "VSS", 87), ("inn", "VSS", 13), ("dump", "VSS", 108),
         ("dp4", "VSS", 31), ("dp3", "VSS", 40), ("dp2", "VSS", 39), ("dp1", "VSS", 38),
         ("dp0", "VSS", 31), ("dph", "VSS", 47), ("dn4", "VSS", 66), ("dn3", "VSS", 55),
         ("dn2", "VSS", 51), ("dn1", "VSS", 47), ("dn0", "VSS", 35), ("dnh", "VSS", 44)]


def mos(name, d, g, s, b, typ, w, l, m=1):
    a = w * 0.34
    p = 2 * (w + 0.34)
    return (f"{name} {d} {g} {s} {b} sg13_{typ} w={w:g}u l={l:g}u ng=1 m={m} "
            f"as={a:.4g}p ad={a:.4g}p ps={p:.4g}u pd={p:.4g}u")


def dac(name, units=True, loops=False, wires=True):
    ports = "inn dump ib_dac IBIAS sp4 sp3 sp2 sp1 sp0 sph sn4 sn3 sn2 sn1 sn0 snh VDDA VDDD VSS"
    if loops:
        ports += " xp gsp xn gsn"
    gsp, gsn = ("gsp", "gsn") if loops else ("xp", "xn")
    L = [f".subckt {name} {ports}"]
    a = L.append
    a("* ---- bias, w=1u l=40u elements for matched copies")
    a("* The gate diodes run at 2 uA, because ib_dac and gn carry every unit's gate, some tens")
    a("* of pF, and must settle within 50 us of a 1 us supply ramp.")
    a("* gate diode on ib_dac")
    a(mos("XMPG", "ib_dac", "ib_dac", "VDDA", "VDDA", "lv_pmos", 1, 40, 80))
    a("* copy to the nMOS gate diode, eight wide elements, 1.03 to 0.97 of MPG's 2 uA over")
    a("* corners: no matched copy is needed, as the servo sets vsn")
    a(mos("XMPC1", "gn", "ib_dac", "VDDA", "VDDA", "lv_pmos", 12, 40, 8))
    a("* copy to the nMOS reference drain")
    a(mos("XMPC2", "xn", "ib_dac", "VDDA", "VDDA", "lv_pmos", 1, 40))
    a("* vh source, 200 nA, charges 1 pF of gate lines in a few us")
    a(mos("XMPC3", "vh", "ib_dac", "VDDA", "VDDA", "lv_pmos", 1, 40, 8))
    a("* nMOS gate diode, self-cascode, eight wide elements each; gn within -6 to +10 mV of")
    a("* 80 elements of 1u/40u under 4u/10u over corners (wide nMOS carry more per um)")
    a(mos("XMNGB", "gnm", "gn", "VSS", "VSS", "lv_nmos", 7, 40, 8))
    a(mos("XMNGT", "gn", "gn", "gnm", "VSS", "lv_nmos", 13, 10, 8))
    a("* xp sink, 25 nA, nine kaudet_bias elements in series")
    a("* We mirror it from IBIAS, which is there as soon as the supply, as from gn it came up")
    a("* 15 us late. Nine, not the ratio's ten, because ten gave 725 pA of positive full scale")
    a("* against the negative half's 795 at tt.")
    for k in range(9):
        d = "xp" if k == 8 else f"xs{k + 1}"
        s_ = "VSS" if k == 0 else f"xs{k}"
        a(mos(f"XMNC{k + 1}", d, "IBIAS", s_, "VSS", "lv_nmos", 1, 20))
    a("* ---- pMOS reference and source servo (design notes)")
    a(f"* {PP} elements, {PP * WP * LP:g} um^2")
    a(mos("XMPR", "xp", "ib_dac", "vsp", "VDDA", "lv_pmos", WP, LP, PP))
    a("* servo, V_SG about 0.67 V")
    a("* l=40u, as 20u gave 50 degrees and 60u slowed the start-up")
    a(mos("XMSP", "vsp", gsp, "VDDA", "VDDA", "lv_pmos", 0.3, 40))
    a("* We put no pole capacitor on xp, whose own 0.5 pF is the dominant pole. With 0.3 pF more")
    a("* the drawn cell's xp overshot at start-up and the full scale took 60 us to settle.")
    a("* ---- nMOS reference and source servo")
    a(f"* {PN} elements, {PN * WN * LN:g} um^2")
    a(mos("XMNR", "xn", "gn", "vsn", "VSS", "lv_nmos", WN, LN, PN))
    a("* servo, V_GS about 0.5 V")
    a(mos("XMSN", "vsn", gsn, "VSS", "VSS", "lv_nmos", 0.3, 60))
    a("* dominant pole, 0.3 pF")
    a("* It goes to VDDA, so that the servo starts fully on and MNR's current brings xn down.")
    a("XCN VDDA xn cap_cmim w=14.1u l=14.1u")
    a("* ---- switch gate level vh (R12, design notes)")
    a("* follower, gate on dump, 200 nA to VSS (R20)")
    a("* 2u/0.5u in the VDDA well, V_SG 0.35 to 0.45 V")
    a(mos("XMFH", "VSS", "dump", "vh", "VDDA", "lv_pmos", 2, 0.5))
    a("* vh reservoir, 0.2 pF")
    a("XCH vh VSS cap_cmim w=11.5u l=11.5u")
    if units:
        a(f"* ---- pMOS source array, unit w={WP:g}u l={LP * SP:g}u, {WP * LP * SP:g} um^2")
        a(f"* LSB 25 nA over {PP} x {SP}")
        for g, n in GROUPS:
            if g == "h":
                a("* group ph, half: two unit devices in series")
                a(mos("XMPh_0", "ph_0", "ib_dac", "vsp", "VDDA", "lv_pmos", WP, SP * LP))
                a(mos("XMPh_1", "dph", "ib_dac", "ph_0", "VDDA", "lv_pmos", WP, SP * LP))
                continue
            a(f"* group p{g}, {n}")
            for u in range(n):
                a(mos(f"XMP{g}_{u}", f"dp{g}", "ib_dac", "vsp", "VDDA", "lv_pmos", WP, SP * LP))
        a(f"* ---- nMOS sink array, unit {SN} elements w={WN:g}u l={LN:g}u in series, "
          f"{SN * WN * LN:g} um^2")
        a(f"* LSB 25 nA over {PN} x {SN}")
        for g, n in GROUPS:
            count, series = (1, 2 * SN) if g == "h" else (n, SN)
            a(f"* group n{g}" + (", half: 16 in series" if g == "h" else f", {n}"))
            for u in range(count):
                prev = "vsn"
                for e in range(series):
                    nxt = f"dn{g}" if e == series - 1 else f"n{g}_{u}_{e}"
                    a(mos(f"XMN{g}_{u}_{e}", nxt, "gn", prev, "VSS", "lv_nmos", WN, LN))
                    prev = nxt
    else:
        a("* ---- units left out (bench variant)")
    a(f"* ---- steering switches, nMOS {WS:g}u/{LS:g}u, gates at 0 or vh")
    a("* minimum gate area")
    for g, n in GROUPS:
        for t in ("p", "n"):
            a(mos(f"XS{t.upper()}I{g}", "inn", f"g{t}{g}i", f"d{t}{g}", "VSS", "lv_nmos", WS, LS))
            a(mos(f"XS{t.upper()}D{g}", "dump", f"g{t}{g}d", f"d{t}{g}", "VSS", "lv_nmos", WS, LS))
    a("* ---- gate drivers")
    a("* complements on VDDD, kit inv_1 devices")
    for g, n in GROUPS:
        for t in ("p", "n"):
            a(mos(f"XIN{t}{g}", f"s{t}{g}b", f"s{t}{g}", "VSS", "VSS", "lv_nmos", 0.74, 0.13))
            a(mos(f"XIP{t}{g}", f"s{t}{g}b", f"s{t}{g}", "VDDD", "VDDD", "lv_pmos", 1.12, 0.13))
    a("* inverters on vh")
    a("* The pull-downs are thick-oxide, as a thin-oxide nMOS at V_GS = 0 leaks 1 to 3 nA at")
    a("* ff_hot whatever its length, and twelve of them would drain vh's current.")
    a("* pull-down, smallest thick-oxide device")
    a("* pull-up, narrow and long, little charge from vh")
    a("* inn switch gate at vh when its line is 1")
    for g, n in GROUPS:
        for t in ("p", "n"):
            for sw, inp in (("i", f"s{t}{g}b"), ("d", f"s{t}{g}")):
                out = f"g{t}{g}{sw}"
                a(mos(f"XHN{t}{g}{sw}", out, inp, "VSS", "VSS", "hv_nmos", 0.3, 0.45))
                a(mos(f"XHP{t}{g}{sw}", out, inp, "vh", "VDDA", "lv_pmos", 0.15, 0.5))
    if wires:
        a("* ---- wire loads")
        for k, (net, other, c) in enumerate(LOADS):
            a(f"XW{k} {net} {other} cparasitic c={c}f")
    a(f".ends {name}")
    return L


def main():
    root = sys.argv[1] if len(sys.argv) > 1 else "."
    head = ["* kaudet_dac: sign-magnitude steered current DAC",
            "* Written by scripts/gen_dac.py. Edit the script, not this file."]
    with open(f"{root}/ip/kaudet_dac.sp", "w") as f:
        # drawn: the extraction carries the wiring, so the cell has no wire loads
        f.write("\n".join(head + dac("kaudet_dac", wires=False)) + "\n")
    var = ["* kaudet_dac bench variants, units left out and servo loops opened",
           "* Written by scripts/gen_dac.py with ip/kaudet_dac.sp. Edit the script."]
    var += dac("kaudet_dac_nounits", units=False)
    var += dac("kaudet_dac_loops", loops=True)
    with open(f"{root}/benches/kaudet_dac_variants.inc", "w") as f:
        f.write("\n".join(var) + "\n")


if __name__ == "__main__":
    main()
