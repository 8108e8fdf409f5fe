* ------------------------------------------------------------------------------
* div8.spice  ripple divide-by-8 with complementary output
* ------------------------------------------------------------------------------
* The output pair is made of sky130_fd_sc_hd cells, so a deck that includes
* this file must also include the sky130_fd_sc_hd SPICE library.

.subckt div8 vdd vss clk div4 div8 div8_b

* ripple stages
xstage1 vdd vss clk  q1   tspc_div2
xstage2 vdd vss q1   div4 tspc_div2
xstage3 vdd vss div4 q3   tspc_div2

* complementary output
* The single stage on div8_b is the slow clkinvlp_2 (stacked NMOS, long PMOS),
* so that it matches the two stages on div8 to within about 20 ps.
xsplit  q3     vss vss vdd vdd split  sky130_fd_sc_hd__clkinv_1
xtrue   split  vss vss vdd vdd div8   sky130_fd_sc_hd__clkinv_2
xcomp   q3     vss vss vdd vdd div8_b sky130_fd_sc_hd__clkinvlp_2

.ends div8
