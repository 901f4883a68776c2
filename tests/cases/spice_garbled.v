module other (A);
 input A;
 sg13g2_inv_1 stray (.A(A), .Y(A));
endmodule

module blk (CLK,
    EN,
    X,
    D,
    Q);
 input CLK;
 input EN;
 output X;
 input [1:0] D;
 output [1:0] Q;

 wire \u0.n[0] ;
 wire n1;

 sg13g2_inv_1 _1_ (.A(D[1]),
    .Y(\u0.n[0] ));
 sg13g2_nand2_1 \u0.gate  (.A(\u0.n[0] ) .B,
    .B(EN),
    .Y(n1));
 sg13g2_dfrbpq_1 \q$_DFF_  (.CLK(CLK), .D(n1), .RESET_B(1'b1), .Q(Q[0]));
 /* the second flop leaves its inverted output open */
 sg13g2_dfrbp_1 q1 (.CLK(CLK),
    .D(D[0]),
    .RESET_B(EN),
    .Q(Q[1]),
    .Q_N());
 assign X = n1;  // a feed-through
endmodule
