Neefil with its tuning register in one transient, code 5 to code 10 at fine 8

.include netlist/ota.spice
.include netlist/neefil.spice

* supply, reference, code-pin resistors, loads, source and the filter; the pins'
* drivers follow below
.include benches/supply.spice
.include benches/pin_resistors.spice
.include benches/surroundings.spice

* wanted tone and blocker of equal size on each side, set after the AC sweep
.param wanted=1meg blocker=16meg
vinp srcp midp dc 0 ac 0.5 sin(0 0.0125 {wanted})
vbp midp srccm dc 0 sin(0 0.0125 {blocker})
vinn srcn midn dc 0 ac 0.5 180 sin(0 -0.0125 {wanted})
vbn midn srccm dc 0 sin(0 -0.0125 {blocker})

* The Icarus run inside d_cosim can't be restarted in one ngspice process, and an AC
* sweep would use it up. So the sweep runs with plain drivers at the loaded code, and the
* register takes their place after alterparam and reset.
.param logic=0 edge=1u
.if (logic == 1)

* register clock at 10 MHz, reset released between its edges at 200 ns
vclk clk 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
vrst rst_n 0 pwl(0 0 199n 0 201n {vdd})

* load strobe for one period around the clock edge at edge
vload load 0 pwl(0 0 {edge - 50n} 0 {edge - 48n} {vdd} {edge + 50n} {vdd} {edge + 52n} 0)

* codes to load, coarse 10 and fine 8
vcoarse3 coarse_in3 0 {vdd}
vcoarse2 coarse_in2 0 0
vcoarse1 coarse_in1 0 {vdd}
vcoarse0 coarse_in0 0 0
vfinein3 fine_in3 0 {vdd}
vfinein2 fine_in2 0 0
vfinein1 fine_in1 0 0
vfinein0 fine_in0 0 0

* register inputs
asample [clk rst_n load coarse_in3 coarse_in2 coarse_in1 coarse_in0 fine_in3 fine_in2 fine_in1 fine_in0]
+ [d_clk d_rst_n d_load d_coarse_in3 d_coarse_in2 d_coarse_in1 d_coarse_in0 d_fine_in3 d_fine_in2 d_fine_in1 d_fine_in0] sample
.model sample adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}

* The co-simulation holds every output at zero until its first time step, so the
* wrapper inverts the bits that are high in reset and the port list inverts them back.
* The operating point then sees the reset code, coarse 5 and fine 8.
aregister [d_clk d_rst_n d_load d_coarse_in3 d_coarse_in2 d_coarse_in1 d_coarse_in0 d_fine_in3 d_fine_in2 d_fine_in1 d_fine_in0]
+ [d_coarse3 ~d_coarse2 d_coarse1 ~d_coarse0 ~d_fine3 d_fine2 d_fine1 d_fine0 d_en5 d_en4 ~d_en3 d_en2 d_en1 d_en0] tune_ctrl
.model tune_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tune_ctrl_cosim.vvp"]

* pin drivers with 2 ns edges
adrive [d_fine3 d_fine2 d_fine1 d_fine0 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0]
+ [fine3d fine2d fine1d fine0d en5d en4d en3d en2d en1d en0d] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n

.else

* loaded code for the AC sweep, coarse 10 and fine 8
ven0 en0d 0 {vdd}
ven1 en1d 0 0
ven2 en2d 0 0
ven3 en3d 0 0
ven4 en4d 0 0
ven5 en5d 0 0
vfine0 fine0d 0 0
vfine1 fine1d 0 0
vfine2 fine2d 0 0
vfine3 fine3d 0 {vdd}

.endif

.save v(vdd) v(outp) v(outn) v(vcm) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5)
+ v(fine0) v(fine1) v(fine2) v(fine3)

* KLU takes this run from about 130 s of CPU to about 80 s at tt, with the same time
* points, which keeps the bench inside its budget. The deck runs no .noise, which KLU breaks.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* cutoff of the loaded code from an AC sweep
ac dec 50 100k 200meg
let gain = db(v(outp) - v(outn))
meas ac reference find gain at=300k
let edge_level = reference - 3.0103
meas ac fc when gain=edge_level fall=1
echo "fc_hz = $&fc"

* tones at fc/4 and 4 fc, load on the fifth rising clock edge (1 ns into its rise),
* the first edge after the register leaves reset, then 10 periods of the wanted tone,
* the last 8 analysed
let wanted = fc / 4
let blocker = 16 * wanted
let period = 1 / wanted
let load_edge = 451n
let stop = load_edge + 10 * period
let step = period / 512
set wanted = $&wanted
set blocker = $&blocker
set load_edge = $&load_edge
set stop = $&stop
set step = $&step
echo "f0 = $wanted" > cosim.txt
echo "periods = 8" >> cosim.txt
echo "order = 16" >> cosim.txt
echo "load_edge = $load_edge" >> cosim.txt
* pin words the register must drive, en 001000 then 000001 at fine 8
echo "en_reset = 8" >> cosim.txt
echo "en_loaded = 1" >> cosim.txt
echo "fine_reset = 8" >> cosim.txt
echo "fine_loaded = 8" >> cosim.txt

* place the register and run the whole transient once
alterparam logic = 1
alterparam wanted = $wanted
alterparam blocker = $blocker
alterparam edge = $load_edge
reset
tran $step $stop 0 $step
let out = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let reference = v(vcm)
let supply = v(vdd)[0]
echo "vdd = $&supply" >> cosim.txt
wrdata cosim.dat out cm reference v(en5) v(en4) v(en3) v(en2) v(en1) v(en0)
+ v(fine3) v(fine2) v(fine1) v(fine0)
echo "cosim transient done"
.endc

.end
