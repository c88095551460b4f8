* estimated wire loads, kept out of the leaves so that a drawn leaf can drop them

.subckt sl_wire sl slb bl1b bl0b vss
* 70 um of metal 2 down 17 rows, less the 2.34 um over each drawn row's stacks that its extraction carries: 30 um
csl sl vss 6.4f
cslb slb vss 6.4f
* side coupling to the sensed bit lines of the same column
csl_bl sl bl0b 2.7f
cslb_bl slb bl1b 2.7f
.ends

.subckt wl_wire wl vss
* 64 um of metal 3 across 32 cells
cwire wl vss 10f
.ends

.subckt bl_wire bl1 bl1b bl0 bl0b vss
* 68 um of metal 2 down 16 rows
c1 bl1 vss 20f
c1b bl1b vss 20f
c0 bl0 vss 20f
c0b bl0b vss 20f
.ends

.subckt control_wire net vss
* 80 um of metal 2 along the array or its periphery
cwire net vss 12f
.ends
