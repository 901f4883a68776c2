kunoff header cell asleep from a full rail, with its clamp, and the wake after it
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* SUPPLY
* The header cell takes VDD through a 0 V source of its own.
vsupply vdd 0 {vdd}
vheader vdd vdd_header 0

* HEADER_OFF
* As in the routed always-on part, a kit inverter on VDD fed by the EN
* synchroniser's flop. The sleep lasts 101 ms, longer than the slowest decay
* of an unclamped rail (63 ms at ss, 1.32 V, -40 C). The source has no other
* corner, so that nothing sets a breakpoint through the sleep.
ven en_sync 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0 101.001m 0 101.0010002m {vdd})
xdrive header_off en_sync vdd 0 sg13g2_inv_1
xwire_off header_off 0 cparasitic C=5f

* HEADER AND SWITCHED RAIL
* The same stand-in for the switched cells as in spice/kunoff.sp. RAIL_UP
* carries the synchroniser's input and its wire.
xheader vdd_header 0 header_off vdd_switched rail_up kunoff_header
xwire_switched vdd_switched 0 cparasitic C=10p
xleak_switched vdd_switched 0 0 0 sg13_lv_nmos w=1200u l=0.13u ng=120
xwire_up rail_up 0 cparasitic C=5f

.control
save v(header_off) v(vdd_switched) i(vheader)

* A step of at most 10 us through the quiet sleep. The supply current
* asleep, the edge peaks and the rail are measured by scripts/settle.tcl on
* header.dat.
tran 1n 101.002m 0 10u
let idd = i(vheader)
set wr_singlescale
set wr_vecnames
wrdata header.dat v(header_off) v(vdd_switched) idd
.endc
.end
