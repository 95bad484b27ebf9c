* Monwin encoder, d_cosim view: rtl/encoder.sv run by Icarus Verilog inside ngspice.
*
* Ports: clk, therm1..therm63 (therm<k> is unit comparator k's output, therm[k-1] in the RTL),
* d0..d5 (dout[5:0]), vdd, vss. The logic is the RTL's: 3-input majority, ones-count, output
* register on clk rising. dout changes one clock after the sample: therm latched at clk_u in
* period k appears on d0..d5 after the clk rise that starts period k+1.
*
* Needs build/encoder/encoder.vvp (`make cosim`), compiled with top encoder_cosim: Icarus's
* bridge carries at most 32 bits a port, so that shell splits therm into therm[62:32] and
* therm[31:0]. Bits enter in port order, most significant first: clk, therm63 .. therm1.
* $ROOT in sim_args is the project root (the sign-off tool replaces it). ngspice lower-cases
* the path in sim_args: the project root and this path must be lower case.
*
* Not modelled: the gates' supply current (added to the power budget from the gate-level
* netlist) and their input capacitance; the outputs are ideal voltage sources.

.subckt encoder_cosim clk
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36
+ therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48
+ therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60
+ therm61 therm62 therm63
+ d0 d1 d2 d3 d4 d5 vdd vss

* Inputs to digital: the logic threshold sits at about vdd/2 for 1.08..1.32 V supplies (0.54 to
* 0.66 V); the rails are full swing, so a fixed 0.5/0.6 V band is enough. Between the two, the
* bit is unknown. 10 ps, the same for clk and therm, keeps their timing (therm changes at clk_u,
* >= 4 ns before the capturing clk edge).
abr_clk [%vd(clk vss)] [dclk] enc_in
abr_therm [
+ %vd(therm63 vss) %vd(therm62 vss) %vd(therm61 vss) %vd(therm60 vss) %vd(therm59 vss)
+ %vd(therm58 vss) %vd(therm57 vss) %vd(therm56 vss) %vd(therm55 vss) %vd(therm54 vss)
+ %vd(therm53 vss) %vd(therm52 vss) %vd(therm51 vss) %vd(therm50 vss) %vd(therm49 vss)
+ %vd(therm48 vss) %vd(therm47 vss) %vd(therm46 vss) %vd(therm45 vss) %vd(therm44 vss)
+ %vd(therm43 vss) %vd(therm42 vss) %vd(therm41 vss) %vd(therm40 vss) %vd(therm39 vss)
+ %vd(therm38 vss) %vd(therm37 vss) %vd(therm36 vss) %vd(therm35 vss) %vd(therm34 vss)
+ %vd(therm33 vss) %vd(therm32 vss) %vd(therm31 vss) %vd(therm30 vss) %vd(therm29 vss)
+ %vd(therm28 vss) %vd(therm27 vss) %vd(therm26 vss) %vd(therm25 vss) %vd(therm24 vss)
+ %vd(therm23 vss) %vd(therm22 vss) %vd(therm21 vss) %vd(therm20 vss) %vd(therm19 vss)
+ %vd(therm18 vss) %vd(therm17 vss) %vd(therm16 vss) %vd(therm15 vss) %vd(therm14 vss)
+ %vd(therm13 vss) %vd(therm12 vss) %vd(therm11 vss) %vd(therm10 vss) %vd(therm9 vss)
+ %vd(therm8 vss) %vd(therm7 vss) %vd(therm6 vss) %vd(therm5 vss) %vd(therm4 vss)
+ %vd(therm3 vss) %vd(therm2 vss) %vd(therm1 vss)
+ ] [
+ dt63 dt62 dt61 dt60 dt59 dt58 dt57 dt56 dt55 dt54 dt53 dt52 dt51 dt50 dt49 dt48
+ dt47 dt46 dt45 dt44 dt43 dt42 dt41 dt40 dt39 dt38 dt37 dt36 dt35 dt34 dt33 dt32
+ dt31 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16
+ dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1
+ ] enc_in
.model enc_in adc_bridge in_low=0.5 in_high=0.6 rise_delay=10p fall_delay=10p

* The encoder. Inputs in the order of encoder_cosim's ports: clk, therm[62:32], therm[31:0].
* delay: clk to dout, about sg13g2_dfrbpq_1's clock-to-Q at typical (0.16-0.26 ns into 1-40 fF);
* d_cosim's default would be 1 ns.
acosim [dclk
+ dt63 dt62 dt61 dt60 dt59 dt58 dt57 dt56 dt55 dt54 dt53 dt52 dt51 dt50 dt49 dt48
+ dt47 dt46 dt45 dt44 dt43 dt42 dt41 dt40 dt39 dt38 dt37 dt36 dt35 dt34 dt33 dt32
+ dt31 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16
+ dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1
+ ] [dd5 dd4 dd3 dd2 dd1 dd0] enc_vlog
.model enc_vlog d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/encoder/encoder.vvp"]

* Outputs to vdd levels: dac_bridge gives 0/1 V (d_cosim starts its outputs at 0, so d0..d5 read
* 0 until the first clk edge; an unknown bit would give vdd/2), then each output is that fraction
* of v(vdd, vss). 50 ps edges.
adac [dd0 dd1 dd2 dd3 dd4 dd5] [nd0 nd1 nd2 nd3 nd4 nd5] enc_out
.model enc_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p
bd0 d0 vss v = v(nd0) * v(vdd, vss)
bd1 d1 vss v = v(nd1) * v(vdd, vss)
bd2 d2 vss v = v(nd2) * v(vdd, vss)
bd3 d3 vss v = v(nd3) * v(vdd, vss)
bd4 d4 vss v = v(nd4) * v(vdd, vss)
bd5 d5 vss v = v(nd5) * v(vdd, vss)

.ends encoder_cosim
