module column_logic (EN,
    Q);
 input EN;
 output Q;

 wire net1;
 wire \counter.enable_chain[0] ;
 wire \counter.enable_chain[1] ;
 wire \counter.enable_delayed ;

 sky130_fd_sc_hd__clkdlybuf4s50_1 \counter.enable_delay_1  (.A(EN),
    .X(\counter.enable_chain[0] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \counter.enable_delay_2  (.A(\counter.enable_chain[0] ),
    .X(\counter.enable_chain[1] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \counter.enable_delay_3  (.A(\counter.enable_chain[1] ),
    .X(\counter.enable_delayed ));
 sky130_fd_sc_hd__inv_1 \counter.enable_inverter  (.A(\counter.enable_delayed ),
    .Y(net1));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output1 (.A(net1),
    .X(Q));
endmodule
