* gate-level netlist whose port order the routed one keeps
.subckt tiny clk en d1 d0 en_q q1 q0
+ VDD VSS
.ends tiny
