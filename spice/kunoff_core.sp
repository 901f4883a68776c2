.subckt kunoff_core VDD VSS INP INN OUTP OUTN CLK_PAD EN_PAD MSB14 MSB13 MSB12 MSB11 MSB10 MSB9 MSB8
+ MSB7 MSB6 MSB5 MSB4 MSB3 MSB2 MSB1 MSB0 MID14 MID13 MID12 MID11 MID10 MID9 MID8 MID7 MID6 MID5
+ MID4 MID3 MID2 MID1 MID0 LSB2 LSB1 LSB0 CMP_EN CMP

* CONTROL AND BIAS
xctrl VDD VSS CLK_PAD EN_PAD clk en enb kunoff_ctrl
xbias VDD VSS en enb vbn vbp idac icmp kunoff_bias

* SIGNAL PATH
xstage1 VDD VSS INP INN s1p s1n vbn vbp kunoff_stage1
xstage2 VDD VSS s1p s1n OUTP OUTN vbn vbp kunoff_stage2

* OFFSET DAC
xdac VDD VSS en enb idac MSB14 MSB13 MSB12 MSB11 MSB10 MSB9 MSB8 MSB7 MSB6 MSB5 MSB4 MSB3 MSB2 MSB1
+ MSB0 MID14 MID13 MID12 MID11 MID10 MID9 MID8 MID7 MID6 MID5 MID4 MID3 MID2 MID1 MID0 LSB2 LSB1
+ LSB0 s1p s1n kunoff_dac

* COMPARATOR
xcomparator VDD VSS OUTP OUTN clk CMP_EN en icmp CMP kunoff_comparator

* WIRE LOADS
* Estimates for the routes between blocks. The DAC carries its own output routes,
* and the bias lines reach every block.
xwire_s1p s1p VSS cparasitic C=10f
xwire_s1n s1n VSS cparasitic C=10f
xwire_outp OUTP VSS cparasitic C=20f
xwire_outn OUTN VSS cparasitic C=20f
xwire_vbn vbn VSS cparasitic C=20f
xwire_vbp vbp VSS cparasitic C=20f
xwire_idac idac VSS cparasitic C=10f
xwire_icmp icmp VSS cparasitic C=10f
xwire_clk clk VSS cparasitic C=15f
xwire_en en VSS cparasitic C=30f
xwire_enb enb VSS cparasitic C=30f
.ends kunoff_core
