/* Hand-written mapped netlist with a known SPICE answer */
module soalume_sequencer(clk, pd, bias_ok, \cmp[0] , \cmp[1] , \cmp[2] , \cmp[3] , \cmp[4] , \cmp[5] , \cmp[6] , \cmp[7] , \out[0] , \out[1] , \out[2] , \out[3] , \out[4] , \out[5] , \out[6] , \out[7] , bgood, osc_en);
  input clk;
  input pd;
  input bias_ok;
  input \cmp[0] ;
  input \cmp[1] ;
  input \cmp[2] ;
  input \cmp[3] ;
  input \cmp[4] ;
  input \cmp[5] ;
  input \cmp[6] ;
  input \cmp[7] ;
  output \out[0] ;
  output \out[1] ;
  output \out[2] ;
  output \out[3] ;
  output \out[4] ;
  output \out[5] ;
  output \out[6] ;
  output \out[7] ;
  output bgood;
  output osc_en;
  wire ready;
  wire [1:0] sync;
  sky130_fd_sc_hd__inv_1 _0_ (
    .A(pd),
    .Y(osc_en)
  );
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(clk),
    .D(1'b1),
    .Q(sync[0]),
    .RESET_B(bias_ok)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(sync[0]),
    .Q(ready),
    .RESET_B(bias_ok)
  );
  sky130_fd_sc_hd__and2_0 _3_ (
    .A(ready),
    .B(\cmp[3] ),
    .X(\out[3] )
  );
  assign bgood = ready;
endmodule
