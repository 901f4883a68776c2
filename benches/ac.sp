kunoff channel gain and bandwidth
.include ../spice/kunoff_core.sp
.include ../spice/kunoff_dac.sp
.option method=gear reltol=1e-4

* SUPPLY AND CONTROL
vsupply vdd 0 {vdd}
ven en_pad 0 {vdd}
vclock clk_pad 0 0
vcmp_en cmp_en 0 0

* INPUT
vcommon common 0 0.50
vin_p drive_p common dc 0 ac 0.5
vin_n drive_n common dc 0 ac 0.5 180
rsource_p drive_p inp 1k
rsource_n drive_n inn 1k

* CODE 1024, STATIC LINES
vmsb0 msb0 0 {vdd}
vmsb1 msb1 0 {vdd}
vmsb2 msb2 0 {vdd}
vmsb3 msb3 0 {vdd}
vmsb4 msb4 0 {vdd}
vmsb5 msb5 0 {vdd}
vmsb6 msb6 0 {vdd}
vmsb7 msb7 0 {vdd}
vmsb8 msb8 0 0
vmsb9 msb9 0 0
vmsb10 msb10 0 0
vmsb11 msb11 0 0
vmsb12 msb12 0 0
vmsb13 msb13 0 0
vmsb14 msb14 0 0
vmid0 mid0 0 0
vmid1 mid1 0 0
vmid2 mid2 0 0
vmid3 mid3 0 0
vmid4 mid4 0 0
vmid5 mid5 0 0
vmid6 mid6 0 0
vmid7 mid7 0 0
vmid8 mid8 0 0
vmid9 mid9 0 0
vmid10 mid10 0 0
vmid11 mid11 0 0
vmid12 mid12 0 0
vmid13 mid13 0 0
vmid14 mid14 0 0
vlsb0 lsb0 0 0
vlsb1 lsb1 0 0
vlsb2 lsb2 0 0

* CHANNEL
xdut vdd 0 inp inn outp outn clk_pad en_pad msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5
+ msb4 msb3 msb2 msb1 msb0 mid14 mid13 mid12 mid11 mid10 mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2
+ mid1 mid0 lsb2 lsb1 lsb0 cmp_en cmp kunoff_core
cload_p outp 0 1p
cload_n outn 0 1p

.control
ac dec 20 1k 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=10k
let corner_level = gain_db - 3
meas ac bandwidth when gain=corner_level fall=1
let bw_mhz = bandwidth / 1e6
print gain_db bw_mhz
wrdata ac_gain.dat gain
.endc
.end
