* pair_cell_caps.spice    Hand-made pair cell netlist, Magic's layout
* DB couples 0.5 fF less to S than DA does, and an inner node stands for the
* untied substrate, tied to ground through a resistor as signoff writes it.
.subckt pair_caps DA DB GA GB S B
X0 S GB DB B sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X1 DA GA S B sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
Cw0 B DA 0.5f
Cw1 B DB 5e-16
Cw2 DA DB 2.0f
Cw3 DA GA 0.25f
Cw4 DB GB 2.5e-16
Cw5 DA GB 0.1f
Cw6 DB GA 0.1f
Cw7 DA S 1.7f
Cw8 DB S 1.2f
Cw9 GA S 1.1f
Cw10 GB S 1.1f
Cw11 GA GB 2.0f
Cw12 B GA 1.8f
Cw13 B GB 1.8f
Cw14 DA untied_substrate 0.03f
Cw15 DB untied_substrate 0.03f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pair_caps
