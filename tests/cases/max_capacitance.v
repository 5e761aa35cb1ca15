module max_capacitance (input a, output y, output x);
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 inverter (.A(a), .Y(y));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 buffer (.A(a), .X(x));
endmodule
