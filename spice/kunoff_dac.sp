.subckt kunoff_dac VDD VSS EN ENB IDAC MSB14 MSB13 MSB12 MSB11 MSB10 MSB9 MSB8 MSB7 MSB6 MSB5 MSB4
+ MSB3 MSB2 MSB1 MSB0 MID14 MID13 MID12 MID11 MID10 MID9 MID8 MID7 MID6 MID5 MID4 MID3 MID2 MID1
+ MID0 LSB2 LSB1 LSB0 OUTA OUTB

* REFERENCE
xref VDD VSS EN ENB IDAC gate kunoff_dac_ref

* 128-UNIT CELLS
xmsb0 VDD VSS gate MSB0 OUTA OUTB kunoff_dac_msb
xmsb1 VDD VSS gate MSB1 OUTA OUTB kunoff_dac_msb
xmsb2 VDD VSS gate MSB2 OUTA OUTB kunoff_dac_msb
xmsb3 VDD VSS gate MSB3 OUTA OUTB kunoff_dac_msb
xmsb4 VDD VSS gate MSB4 OUTA OUTB kunoff_dac_msb
xmsb5 VDD VSS gate MSB5 OUTA OUTB kunoff_dac_msb
xmsb6 VDD VSS gate MSB6 OUTA OUTB kunoff_dac_msb
xmsb7 VDD VSS gate MSB7 OUTA OUTB kunoff_dac_msb
xmsb8 VDD VSS gate MSB8 OUTA OUTB kunoff_dac_msb
xmsb9 VDD VSS gate MSB9 OUTA OUTB kunoff_dac_msb
xmsb10 VDD VSS gate MSB10 OUTA OUTB kunoff_dac_msb
xmsb11 VDD VSS gate MSB11 OUTA OUTB kunoff_dac_msb
xmsb12 VDD VSS gate MSB12 OUTA OUTB kunoff_dac_msb
xmsb13 VDD VSS gate MSB13 OUTA OUTB kunoff_dac_msb
xmsb14 VDD VSS gate MSB14 OUTA OUTB kunoff_dac_msb

* 8-UNIT CELLS
xmid0 VDD VSS gate MID0 OUTA OUTB kunoff_dac_mid
xmid1 VDD VSS gate MID1 OUTA OUTB kunoff_dac_mid
xmid2 VDD VSS gate MID2 OUTA OUTB kunoff_dac_mid
xmid3 VDD VSS gate MID3 OUTA OUTB kunoff_dac_mid
xmid4 VDD VSS gate MID4 OUTA OUTB kunoff_dac_mid
xmid5 VDD VSS gate MID5 OUTA OUTB kunoff_dac_mid
xmid6 VDD VSS gate MID6 OUTA OUTB kunoff_dac_mid
xmid7 VDD VSS gate MID7 OUTA OUTB kunoff_dac_mid
xmid8 VDD VSS gate MID8 OUTA OUTB kunoff_dac_mid
xmid9 VDD VSS gate MID9 OUTA OUTB kunoff_dac_mid
xmid10 VDD VSS gate MID10 OUTA OUTB kunoff_dac_mid
xmid11 VDD VSS gate MID11 OUTA OUTB kunoff_dac_mid
xmid12 VDD VSS gate MID12 OUTA OUTB kunoff_dac_mid
xmid13 VDD VSS gate MID13 OUTA OUTB kunoff_dac_mid
xmid14 VDD VSS gate MID14 OUTA OUTB kunoff_dac_mid

* UNIT CELLS
xlsb2_0 VDD VSS gate LSB2 OUTA OUTB kunoff_dac_unit
xlsb2_1 VDD VSS gate LSB2 OUTA OUTB kunoff_dac_unit
xlsb2_2 VDD VSS gate LSB2 OUTA OUTB kunoff_dac_unit
xlsb2_3 VDD VSS gate LSB2 OUTA OUTB kunoff_dac_unit
xlsb1_0 VDD VSS gate LSB1 OUTA OUTB kunoff_dac_unit
xlsb1_1 VDD VSS gate LSB1 OUTA OUTB kunoff_dac_unit
xlsb0_0 VDD VSS gate LSB0 OUTA OUTB kunoff_dac_unit

* WIRE LOADS
* About 4 fF a cell on the gate line and 2 fF a cell on each output route
xwire_gate gate VSS cparasitic C=150f
xwire_outa OUTA VSS cparasitic C=75f
xwire_outb OUTB VSS cparasitic C=75f
.ends kunoff_dac
