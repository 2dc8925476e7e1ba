### Floorplan and wire loads

The drawn core is one row with its bottom edges on one line: kaudet_cfb, kaudet_ota,
kaudet_dac and kaudet_bias, left to right, 5 um apart. The detector sits 20 um left of
kaudet_cfb, beside the antenna. The comparator sits above kaudet_cfb, in the space that the
taller OTA leaves, and the delay cell above the OTA beside it. The DAC's logic sits above the
DAC. Until the pixel is drawn whole, `ip/kaudet_pixel.sp` carries the wires between the cells
as loads to VSS, from the cells' sizes and pin positions in `build/layout/*.gds` and this
plan. Positions are in um from kaudet_cfb's bottom left corner.

| cell | x of left edge | width × height | INN pin (x) | OUT pin |
|---|---|---|---|---|
| kaudet_det | −20 | not drawn | drain at −20 | |
| kaudet_cfb | 0 | 37.6 × 17.1 | 5.1 | top edge, x 3.2 |
| kaudet_ota | 42.6 | 310.9 × 182.6 | 71.4 | top edge, x 47.6 |
| kaudet_dac | 358.5 | 798.9 × 400.7 | 490.6 | |
| kaudet_bias | 1162.4 | 381.3 × 18.6 | | |

INN runs as one Metal3 bus 1 um below the row, with a VSS track on each side, from the
detector's drain to the DAC's INN pin, and rises 1 um to each cell's pin on its bottom edge.
OUT leaves the OTA's top edge, turns down the OTA's left side to kaudet_cfb's top edge, and
has a 10 um stub to the comparator. VREF runs beside OUT with a VSS track between them, on
along the OTA's top edge, up the DAC's left edge and along its top to the dump pin. PHI_R
comes down the same side of the OTA from the delay cell, with a VSS track between it and
VREF. Nothing but INN runs along the bottom.

We measured the Metal3 figures with Magic on the kit's extraction rules, on 100 um test
tracks 0.2 um wide at the cells' 0.6 um pitch. A track couples 0.105 fF/um to each VSS
shield beside it. It also has 0.036 fF/um to the substrate on an open side, or
0.006 fF/um with shields on both sides. Magic finds no coupling past a shield, so every
neighbour of these nets is a VSS track.

| net | route | length | per um | load |
|---|---|---|---|---|
| INN (ANT) | bus, detector to DAC, three 1 um rises | 514 um | 0.216 fF | 111 fF |
| OUT | OTA top, down the OTA's left side, Cf, comparator | 222 um | 0.141 fF | 31 fF |
| VREF | Cf, OTA top, DAC left edge and top, comparator | 947 um | 0.141 fF | 133 fF |
| PHI_R | delay cell to the OTA and down to Cf | 247 um | 0.141 fF | 35 fF |
| sp4..sph, sn4..snh | logic to the DAC's top edge, each | 20 um | 0.141 fF | 2.8 fF |
