.subckt kunoff VDD VSS INP INN OUTP OUTN CLK RST_N EN CAL AVG LOCK OVR CODE10 CODE9 CODE8 CODE7
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0

* ANALOG CHANNEL
xcore VDD VSS INP INN OUTP OUTN CLK EN msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5 msb4
+ msb3 msb2 msb1 msb0 mid14 mid13 mid12 mid11 mid10 mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1
+ mid0 lsb2 lsb1 lsb0 cmp_en cmp kunoff_core

* SEARCH BLOCK INPUT
xcmp_input cmp cmp_in VDD VSS kunoff_buffer

* SWITCHED RAIL OF THE SEARCH BLOCK
* The header feeds the switched part's cells. Their rail capacitance is an
* estimate. The always-off NMOS stands in for their leakage, which is what
* discharges the rail asleep: 4.45 uA at ff, 1.32 V, 85 C and 0.075 uA at
* typ, against 4.56 uA and 0.079 uA for the routed cells. The rail therefore
* falls within a short sleep at the fast corner only, and stays up through it
* at typ and slow, as in silicon. The rest of their supply current is the
* flow's power figure, not drawn here.
xheader VDD VSS header_off vdd_switched rail_up kunoff_header
xwire_switched vdd_switched VSS cparasitic C=10p
xleak_switched vdd_switched VSS VSS VSS sg13_lv_nmos w=1200u l=0.13u ng=120

* SEARCH BLOCK
* The search runs in Verilator through d_cosim. Its CLK comes from the pad and not
* from kunoff_ctrl, because the search block's own clock gate must see it.
acapture [CLK RST_N EN CAL AVG cmp_in rail_up] [d_clk d_rst_n d_en d_cal d_avg d_cmp d_rail_up] logic_input
asearch [d_clk d_rst_n d_en d_cal d_avg d_cmp d_rail_up] [d_msb14 d_msb13 d_msb12 d_msb11 d_msb10 d_msb9
+ d_msb8 d_msb7 d_msb6 d_msb5 d_msb4 d_msb3 d_msb2 d_msb1 d_msb0 d_mid14 d_mid13 d_mid12 d_mid11
+ d_mid10 d_mid9 d_mid8 d_mid7 d_mid6 d_mid5 d_mid4 d_mid3 d_mid2 d_mid1 d_mid0 d_lsb2 d_lsb1 d_lsb0
+ d_cmp_en d_lock d_ovr d_header_off d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3
+ d_code2 d_code1 d_code0] search
adrive [d_msb14 d_msb13 d_msb12 d_msb11 d_msb10 d_msb9 d_msb8 d_msb7 d_msb6 d_msb5 d_msb4 d_msb3
+ d_msb2 d_msb1 d_msb0 d_mid14 d_mid13 d_mid12 d_mid11 d_mid10 d_mid9 d_mid8 d_mid7 d_mid6 d_mid5
+ d_mid4 d_mid3 d_mid2 d_mid1 d_mid0 d_lsb2 d_lsb1 d_lsb0 d_cmp_en d_lock d_ovr d_header_off d_code10
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] [msb14 msb13 msb12
+ msb11 msb10 msb9 msb8 msb7 msb6 msb5 msb4 msb3 msb2 msb1 msb0 mid14 mid13 mid12 mid11 mid10 mid9
+ mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0 lsb2 lsb1 lsb0 cmp_en LOCK OVR header_off CODE10 CODE9
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] logic_output

.model logic_input adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd})
.model logic_output dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)
.model search d_cosim simulation="$ROOT/build/verilator/kunoff_search_cosim.so"
.ends kunoff
