module blk (CLK,
    EN,
    core_lock,
    core_code_n,
    core_reset_n,
    LOCK,
    code_d);
 input CLK;
 input EN;
 input core_lock;
 input [1:0] core_code_n;
 output core_reset_n;
 output LOCK;
 output [1:0] code_d;

 wire net1;
 wire net2;
 wire net3;

 sg13g2_dfrbpq_1 \rail_sync$_DFF_PN0_  (.RESET_B(EN),
    .D(EN),
    .Q(core_reset_n),
    .CLK(CLK));
 sg13g2_buf_1 place1 (.A(core_reset_n),
    .X(net1));
 sg13g2_buf_1 place2 (.A(net1),
    .X(net2));
 sg13g2_dlygate4sd3_1 hold1 (.A(core_lock),
    .X(net3));
 sg13g2_and2_1 _1_ (.A(net3),
    .B(core_reset_n),
    .X(LOCK));
 sg13g2_nand2_1 _2_ (.A(net2),
    .B(core_code_n[0]),
    .Y(code_d[0]));
 sg13g2_nand2_1 _3_ (.A(core_code_n[1]),
    .B(net1),
    .Y(code_d[1]));
endmodule
