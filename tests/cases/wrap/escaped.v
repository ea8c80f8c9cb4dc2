// A routed netlist as OpenROAD writes it, with escaped hierarchical names; written for the wrapper's tests
module kumo_wrap (clk,
    addr,
    wl_nand4);
 input clk;
 input [3:0] addr;
 output [15:0] wl_nand4;

 wire \a_n[0] ;
 wire \dec_nand4.nand4_s2_a3_a2_a1_a0_n_y ;
 wire \dec_nand4.sleep ;

 sg13g2_dfrbpq_1 \a[0]$_DFF_P_  (.RESET_B(net1),
    .CLK(clk),
    .D(addr[0]),
    .Q(\a[0] ));
 kumo_inv_1 \dec_nand4.inv_s1_a0  (.A(\a_n[0] ),
    .Y(\dec_nand4.inv_s1_a0_y ));
 kumo_wlload \dec_nand4.load_w0_00  (.WL(wl_nand4[0]));
 sg13g2_tielo \dec_nand4.tie_sleep  (.L_LO(\dec_nand4.sleep ));
 sg13g2_inv_1 complement0 (.A(\a[0] ),
    .Y(\a_n[0] ));
 sg13g2_fill_2 FILLER_0_0_0 ();
endmodule
