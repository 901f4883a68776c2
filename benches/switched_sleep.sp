kunoff switched part of the search block asleep behind its header, at transistor level
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/core/kunoff_search_core.spice
.option method=gear reltol=1e-4

* SUPPLY
vsupply vdd 0 {vdd}

* HEADER, OFF
* The cells of the routed switched part (build/core/kunoff_search_core.spice,
* written by make switched-sleep from the flow's final netlist) sit on vdd_sw
* with the rail's estimated wire capacitance. A second header with its
* switched side held at 0 V gives the bound in the same run.
voff header_off 0 {vdd}
xheader vdd 0 header_off vdd_sw rail_up kunoff_header
xwire_switched vdd_sw 0 cparasitic C=10p
vbound_supply vdd_bound 0 {vdd}
vbound bound_sw 0 0
xbound vdd_bound 0 header_off bound_sw bound_up kunoff_header

* INPUTS ASLEEP
* From the always-on part: gclk stopped low, the part held in reset and the
* held code 1706 with its valid flag. CAL and CMP low, AVG high.
vgclk gclk 0 0
vreset reset_n 0 0
vheld_valid held_valid 0 {vdd}
vheld10 held_code_10 0 {vdd}
vheld9 held_code_9 0 {vdd}
vheld8 held_code_8 0 0
vheld7 held_code_7 0 {vdd}
vheld6 held_code_6 0 0
vheld5 held_code_5 0 {vdd}
vheld4 held_code_4 0 0
vheld3 held_code_3 0 {vdd}
vheld2 held_code_2 0 0
vheld1 held_code_1 0 {vdd}
vheld0 held_code_0 0 0
vcal cal 0 0
vavg avg 0 {vdd}
vcmp cmp 0 0

* The rail starts from the operating point, where the header's clamp holds
* it, and the transient shows that it stays there.
.control
save v(vdd) v(vdd_sw) i(vsupply) i(vbound_supply)
tran 100n 20u
meas tran idd avg i(vsupply) from=10u to=20u
meas tran idd_bound avg i(vbound_supply) from=10u to=20u
meas tran rail_start find v(vdd_sw) at=10u
meas tran rail_end find v(vdd_sw) at=20u
let idd_switched_ua = abs(idd) * 1e6
let idd_bound_ua = abs(idd_bound) * 1e6
let rail_mv = rail_end * 1e3
let rail_drift_mv = (rail_end - rail_start) * 1e3
print idd_switched_ua idd_bound_ua rail_mv rail_drift_mv
.endc
.end
