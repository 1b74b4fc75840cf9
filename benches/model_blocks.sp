model_blocks: small-signal figures of one gm_dd and the channel's capacitors, for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/stimulus.inc

* SUPPLY, CONTROLS AND BIAS
Vdd vdd 0 {vdd}
Xref iref vdd 0 ptat_ref
Xvcm vcm 0 host_vcm
Rpdb pd_b vdd 10k
Rpd pd 0 10k
Rboost boost 0 10k
Rboostb boost_b vdd 10k
Xbias iref vdda nbias ncas pbias pcas pd_b pd boost boost_b vdd 0 bias

* DUT at the channel's operating point, every pin held at vcm
Vp inp vcm dc 0 ac 0
Vn inn vcm dc 0 ac 0
Vo out vcm dc 0 ac 0
Vsupply vdda dut_supply 0
Xdut inp inn out nbias ncas dut_supply 0 gm_dd

* CAPACITORS of lp1 and bp2, as drawn there
Vc1 nc1 0 dc 0 ac 1
XC1 nc1 0 cap_cmim $C1_GEOMETRY
Vca nca 0 dc 0 ac 1
XCa nca 0 cap_cmim $CA_GEOMETRY
Vcb ncb 0 dc 0 ac 1
XCb ncb 0 cap_cmim $CB_GEOMETRY

.control
set num_threads=1
let w = 2*pi*2k

* IB from the DUT's supply at balance, where each of its four PMOS mirror devices carries Ib/2
op
let supply = vsupply#branch
let ib = supply/2
echo "ib_a = $&ib"

* GM at 1 Hz and 2 kHz, differential drive
alter Vp acmag = 0.5
alter Vn acmag = 0.5
alter Vn acphase = 180
ac lin 1 1 1
let gm = real(i(Vo))
echo "gm_s = $&gm"
ac lin 1 2k 2k
let gm_real = real(i(Vo))
let gm_imag = imag(i(Vo))
echo "gm_2k_real_s = $&gm_real"
echo "gm_2k_imag_s = $&gm_imag"

* INPUT CAPACITANCE, inp alone
alter Vp acmag = 1
alter Vn acmag = 0
ac lin 1 2k 2k
let cin = imag(-i(Vp))/w
let cx = imag(i(Vn))/w
echo "input_capacitance_f = $&cin"
echo "input_coupling_f = $&cx"

* OUTPUT ADMITTANCE, out alone
alter Vp acmag = 0
alter Vo acmag = 1
ac lin 1 2k 2k
let go = real(-i(Vo))
let co = imag(-i(Vo))/w
let c1 = imag(-i(Vc1))/w
let ca = imag(-i(Vca))/w
let cb = imag(-i(Vcb))/w
echo "output_conductance_s = $&go"
echo "output_capacitance_f = $&co"
echo "c1_f = $&c1"
echo "ca_f = $&ca"
echo "cb_f = $&cb"
.endc
.end
