kunoff supply current asleep with the clock running, the whole IP at transistor level
.include ../spice/kunoff_core.sp
.include ../spice/kunoff_dac.sp
.include ../spice/kunoff_buffer.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/aon/kunoff_search_aon.spice
* A shunt of 1e12 Ohm on every node keeps the always-on cells' floating and
* subthreshold nodes solvable through the supply ramp and EN's fall. Its
* pA a volt adds about 1 nA to the figure, on the high side.
.option method=gear reltol=1e-4 trtol=10 rshunt=1e12

* SUPPLY
* The always-on part and the header each take VDD through a 0 V source of
* their own, so that their shares of the supply current can be read. The
* supply ramps up under reset and the transient starts without an operating
* point, which fails at the slow corner.
vsupply vdd 0 pwl(0 0 0.1u {vdd})
valways_on vdd vdd_aon 0
vheader vdd vdd_header 0

* STEP MARKS
* Breakpoints every nanosecond over the supply ramp and every half nanosecond
* around the write and EN's fall, where the always-on cells switch together
* from floating or subthreshold nodes and a long step could stop the run with
* "timestep too small". The source drives nothing.
vstep_marks step_marks 0 pwl(0n 0 1n 0 2n 0 3n 0 4n 0 5n 0 6n 0 7n 0 8n 0 9n 0 10n 0 11n 0 12n 0 13n 0 14n 0 15n 0 16n 0 17n
+ 0 18n 0 19n 0 20n 0 21n 0 22n 0 23n 0 24n 0 25n 0 26n 0 27n 0 28n 0 29n 0 30n 0 31n 0 32n 0 33n
+ 0 34n 0 35n 0 36n 0 37n 0 38n 0 39n 0 40n 0 41n 0 42n 0 43n 0 44n 0 45n 0 46n 0 47n 0 48n 0 49n
+ 0 50n 0 51n 0 52n 0 53n 0 54n 0 55n 0 56n 0 57n 0 58n 0 59n 0 60n 0 61n 0 62n 0 63n 0 64n 0 65n
+ 0 66n 0 67n 0 68n 0 69n 0 70n 0 71n 0 72n 0 73n 0 74n 0 75n 0 76n 0 77n 0 78n 0 79n 0 80n 0 81n
+ 0 82n 0 83n 0 84n 0 85n 0 86n 0 87n 0 88n 0 89n 0 90n 0 91n 0 92n 0 93n 0 94n 0 95n 0 96n 0 97n
+ 0 98n 0 99n 0 100n 0 101n 0 102n 0 103n 0 104n 0 105n 0 106n 0 107n 0 108n 0 109n 0 110n 0 111n
+ 0 112n 0 113n 0 114n 0 115n 0 116n 0 117n 0 118n 0 119n 0 120n 0 650n 0 650.5n 0 651n 0 651.5n 0
+ 652n 0 652.5n 0 653n 0 653.5n 0 654n 0 654.5n 0 655n 0 655.5n 0 656n 0 656.5n 0 657n 0 657.5n 0
+ 658n 0 658.5n 0 659n 0 659.5n 0 660n 0 660.5n 0 661n 0 661.5n 0 662n 0 662.5n 0 663n 0 663.5n 0
+ 664n 0 664.5n 0 665n 0 750n 0 750.5n 0 751n 0 751.5n 0 752n 0 752.5n 0 753n 0 753.5n 0 754n 0
+ 754.5n 0 755n 0 755.5n 0 756n 0 756.5n 0 757n 0 757.5n 0 758n 0 758.5n 0 759n 0 759.5n 0 760n 0
+ 760.5n 0 761n 0 761.5n 0 762n 0 762.5n 0 763n 0 763.5n 0 764n 0 764.5n 0 765n 0 910n 0 910.5n 0 911n 0 911.5n 0
+ 912n 0 912.5n 0 913n 0 913.5n 0 914n 0 914.5n 0 915n 0 915.5n 0 916n 0 916.5n 0 917n 0 917.5n 0
+ 918n 0 918.5n 0 919n 0 919.5n 0 920n 0 920.5n 0 921n 0 921.5n 0 922n 0 922.5n 0 923n 0 923.5n 0
+ 924n 0 924.5n 0 925n 0 925.5n 0 926n 0 926.5n 0 927n 0 927.5n 0 928n 0 928.5n 0 929n 0 929.5n 0
+ 930n 0 1u 0)

* CLOCK AND CONTROL
* The clock keeps running at 10 MHz. RST_N rises at 0.15 us and EN at
* 0.217 us, the code word is written at about 0.75 us, and EN falls at
* 0.917 us. The current is averaged from 2 to 3.5 us, once the bias and the
* gate lines have discharged.
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 50
vreset rst_n 0 pwl(0 0 0.15u 0 0.151u {vdd})
ven en 0 pwl(0 0 0.217u 0 0.218u {vdd} 0.917u {vdd} 0.918u 0)

* SWITCHED PART
* The header feeds the switched part's rail. The switched cells stand in as
* in the channel's decks: 10 pF of rail and an always-off NMOS for their
* leakage. Nothing holds the rail, so asleep it goes where the header leaves
* it. RAIL_UP comes from the header's own rail sense.
xheader vdd_header 0 header_off vdd_sw rail_up kunoff_header
xwire_switched vdd_sw 0 cparasitic C=10p
xleak_switched vdd_sw 0 0 0 sg13_lv_nmos w=1200u l=0.13u ng=120

* LINES FROM THE SWITCHED PART
* Each line leaves a kit buffer on the switched rail, so it follows that rail
* as the switched part's own cells would. The bench drives the buffers'
* inputs: the DAC lines at code 1706 while awake, then one write of 1706 and
* of its valid flag, both strobes launched 5 ns after the clock rise at
* 0.65 us. The code word comes inverted, as the latches' D word (bit 10
* inverted) to NAND isolation. Asleep every input sits at 0 V, as in a
* switched part held in reset.
vawake awake 0 pwl(0 0 0.60u 0 0.601u {vdd} 0.95u {vdd} 0.951u 0)
vwrite write 0 pwl(0 0 0.655u 0 0.656u {vdd} 0.755u {vdd} 0.756u 0)
xdrive_code_write core_code_write write vdd_sw 0 sg13g2_buf_1
xdrive_flag_write core_flag_write write vdd_sw 0 sg13g2_buf_1
xdrive_flag core_flag awake vdd_sw 0 sg13g2_buf_1
xdrive_lock core_lock 0 vdd_sw 0 sg13g2_buf_1
xdrive_ovr core_ovr 0 vdd_sw 0 sg13g2_buf_1
xdrive_code10 core_code_n_10 awake vdd_sw 0 sg13g2_buf_1
xdrive_code9 core_code_n_9 0 vdd_sw 0 sg13g2_buf_1
xdrive_code8 core_code_n_8 awake vdd_sw 0 sg13g2_buf_1
xdrive_code7 core_code_n_7 0 vdd_sw 0 sg13g2_buf_1
xdrive_code6 core_code_n_6 awake vdd_sw 0 sg13g2_buf_1
xdrive_code5 core_code_n_5 0 vdd_sw 0 sg13g2_buf_1
xdrive_code4 core_code_n_4 awake vdd_sw 0 sg13g2_buf_1
xdrive_code3 core_code_n_3 0 vdd_sw 0 sg13g2_buf_1
xdrive_code2 core_code_n_2 awake vdd_sw 0 sg13g2_buf_1
xdrive_code1 core_code_n_1 0 vdd_sw 0 sg13g2_buf_1
xdrive_code0 core_code_n_0 awake vdd_sw 0 sg13g2_buf_1
xdrive_msb0 msb_0 awake vdd_sw 0 sg13g2_buf_1
xdrive_msb1 msb_1 awake vdd_sw 0 sg13g2_buf_1
xdrive_msb2 msb_2 awake vdd_sw 0 sg13g2_buf_1
xdrive_msb3 msb_3 awake vdd_sw 0 sg13g2_buf_1
xdrive_msb4 msb_4 awake vdd_sw 0 sg13g2_buf_1
xdrive_msb5 msb_5 awake vdd_sw 0 sg13g2_buf_1
xdrive_msb6 msb_6 awake vdd_sw 0 sg13g2_buf_1
xdrive_msb7 msb_7 awake vdd_sw 0 sg13g2_buf_1
xdrive_msb8 msb_8 awake vdd_sw 0 sg13g2_buf_1
xdrive_msb9 msb_9 awake vdd_sw 0 sg13g2_buf_1
xdrive_msb10 msb_10 awake vdd_sw 0 sg13g2_buf_1
xdrive_msb11 msb_11 awake vdd_sw 0 sg13g2_buf_1
xdrive_msb12 msb_12 awake vdd_sw 0 sg13g2_buf_1
xdrive_msb13 msb_13 0 vdd_sw 0 sg13g2_buf_1
xdrive_msb14 msb_14 0 vdd_sw 0 sg13g2_buf_1
xdrive_mid0 mid_0 awake vdd_sw 0 sg13g2_buf_1
xdrive_mid1 mid_1 awake vdd_sw 0 sg13g2_buf_1
xdrive_mid2 mid_2 awake vdd_sw 0 sg13g2_buf_1
xdrive_mid3 mid_3 awake vdd_sw 0 sg13g2_buf_1
xdrive_mid4 mid_4 awake vdd_sw 0 sg13g2_buf_1
xdrive_mid5 mid_5 0 vdd_sw 0 sg13g2_buf_1
xdrive_mid6 mid_6 0 vdd_sw 0 sg13g2_buf_1
xdrive_mid7 mid_7 0 vdd_sw 0 sg13g2_buf_1
xdrive_mid8 mid_8 0 vdd_sw 0 sg13g2_buf_1
xdrive_mid9 mid_9 0 vdd_sw 0 sg13g2_buf_1
xdrive_mid10 mid_10 0 vdd_sw 0 sg13g2_buf_1
xdrive_mid11 mid_11 0 vdd_sw 0 sg13g2_buf_1
xdrive_mid12 mid_12 0 vdd_sw 0 sg13g2_buf_1
xdrive_mid13 mid_13 0 vdd_sw 0 sg13g2_buf_1
xdrive_mid14 mid_14 0 vdd_sw 0 sg13g2_buf_1
xdrive_lsb0 lsb_0 0 vdd_sw 0 sg13g2_buf_1
xdrive_lsb1 lsb_1 awake vdd_sw 0 sg13g2_buf_1
xdrive_lsb2 lsb_2 0 vdd_sw 0 sg13g2_buf_1
xdrive_cmp_en cmp_en 0 vdd_sw 0 sg13g2_buf_1

* ALWAYS-ON PART
* The cells of the routed always-on part (build/aon/kunoff_search_aon.spice,
* written by make all from the flow's final netlist) sit at this level on
* vdd_aon. Their port nets are the nodes named here.

* LOADS
* The lines into the switched part carry its input buffers and their wire,
* and LOCK, OVR and CODE the IP's output wire, an estimate of 5 fF each.
xload_gclk gclk 0 cparasitic C=5f
xload_reset core_reset_n 0 cparasitic C=5f
xload_valid held_valid 0 cparasitic C=5f
xload_code10 held_code_10 0 cparasitic C=5f
xload_code9 held_code_9 0 cparasitic C=5f
xload_code8 held_code_8 0 cparasitic C=5f
xload_code7 held_code_7 0 cparasitic C=5f
xload_code6 held_code_6 0 cparasitic C=5f
xload_code5 held_code_5 0 cparasitic C=5f
xload_code4 held_code_4 0 cparasitic C=5f
xload_code3 held_code_3 0 cparasitic C=5f
xload_code2 held_code_2 0 cparasitic C=5f
xload_code1 held_code_1 0 cparasitic C=5f
xload_code0 held_code_0 0 cparasitic C=5f
xload_lock lock 0 cparasitic C=5f
xload_ovr ovr 0 cparasitic C=5f

* INPUT
vcommon common 0 0.50
rsource_p common inp 1k
rsource_n common inn 1k

* CHANNEL
xdut vdd 0 inp inn outp outn clk en msb_14 msb_13 msb_12 msb_11 msb_10 msb_9 msb_8 msb_7 msb_6
+ msb_5 msb_4 msb_3 msb_2 msb_1 msb_0 mid_14 mid_13 mid_12 mid_11 mid_10 mid_9 mid_8 mid_7 mid_6
+ mid_5 mid_4 mid_3 mid_2 mid_1 mid_0 lsb_2 lsb_1 lsb_0 cmp_en cmp kunoff_core
xcmp_input cmp cmp_in vdd 0 kunoff_buffer
cload_p outp 0 1p
cload_n outn 0 1p

.control
save v(vdd) i(vsupply) i(valways_on) i(vheader) v(held_valid) v(held_code_10) v(held_code_9) v(held_code_8)
+ v(held_code_7) v(held_code_6) v(held_code_5) v(held_code_4) v(held_code_3) v(held_code_2)
+ v(held_code_1) v(held_code_0)
tran 10n 3.5u uic
meas tran idd avg i(vsupply) from=2u to=3.5u
meas tran idd_aon avg i(valways_on) from=2u to=3.5u
meas tran idd_hdr avg i(vheader) from=2u to=3.5u

* HELD CODE
* The figure is printed only if the latches still hold 1706 with its valid
* flag, so that a write that failed leaves the row without a figure.
let half = v(vdd)[length(v(vdd)) - 1] / 2
let valid = v(held_valid)[length(v(held_valid)) - 1] gt half
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  let level = v(held_code_$bit)
  let code = code + weight * (level[length(level) - 1] gt half)
  let weight = weight * 2
end
print code valid
if code eq 1706 and valid eq 1
  let idd_ua = abs(idd) * 1e6
  let idd_always_on_ua = abs(idd_aon) * 1e6
  let idd_header_ua = abs(idd_hdr) * 1e6
  print idd_ua idd_always_on_ua idd_header_ua
else
  echo "asleep the latches hold code $&code with valid $&valid, not 1706 with valid 1"
end
.endc
.end
