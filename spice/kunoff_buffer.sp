.subckt kunoff_buffer A Y VDD VSS

* Device sizes of the kit's sg13g2_buf_1, for the standard-cell stages that meet
* the analog blocks: the search block's CMP input and its CMP_EN output.
xn0 mid A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
xp0 mid A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
xn1 Y mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xp1 Y mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends kunoff_buffer
