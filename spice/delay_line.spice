* ----------------------------------------------------------------------------
* delay_line.spice -- eight-tap delay line, top level
* ----------------------------------------------------------------------------

.subckt delay_line CLK CODE0 CODE1 CODE2 CODE3 CODE4 TRIM0 TRIM1
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 VDD VSS

* bias
Xreference TRIM0 TRIM1 IREF VDD VSS current_reference
Xdac IREF CODE0 CODE1 CODE2 CODE3 CODE4 VBN VBP VCN VCP SELHI SELHIB VDD VSS
+ current_dac

* signal path
Xreceiver CLK D0 VDD VSS input_receiver
Xarray D0 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 VBN VBP VCN VCP SELHI SELHIB VDD VSS
+ cell_array

* taps
* TAP0 is taken from the dummy stage, so TAP0 to TAP1 spans stage 1 alone.
Xrestorer0 Q0 TAP0 VDD VSS edge_restorer
Xrestorer1 Q1 TAP1 VDD VSS edge_restorer
Xrestorer2 Q2 TAP2 VDD VSS edge_restorer
Xrestorer3 Q3 TAP3 VDD VSS edge_restorer
Xrestorer4 Q4 TAP4 VDD VSS edge_restorer
Xrestorer5 Q5 TAP5 VDD VSS edge_restorer
Xrestorer6 Q6 TAP6 VDD VSS edge_restorer
Xrestorer7 Q7 TAP7 VDD VSS edge_restorer
Xrestorer8 Q8 TAP8 VDD VSS edge_restorer

* tap routes
Xwire_tap0 TAP0 VSS cparasitic C=5f
Xwire_tap1 TAP1 VSS cparasitic C=5f
Xwire_tap2 TAP2 VSS cparasitic C=5f
Xwire_tap3 TAP3 VSS cparasitic C=5f
Xwire_tap4 TAP4 VSS cparasitic C=5f
Xwire_tap5 TAP5 VSS cparasitic C=5f
Xwire_tap6 TAP6 VSS cparasitic C=5f
Xwire_tap7 TAP7 VSS cparasitic C=5f
Xwire_tap8 TAP8 VSS cparasitic C=5f
Xwire_d0 D0 VSS cparasitic C=4f

* clock input route
* About 100 um from the pin to the receiver. Without it the 50 ohm source
* sees a few fF alone, and ngspice stops on a too small time step.
Xwire_clk CLK VSS cparasitic C=20f

.ends delay_line
