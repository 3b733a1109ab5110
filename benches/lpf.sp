* loop filter: preset level, divider current and impedance
Vreg vreg 0 {vdd}
Vpre preset 0 {vdd}
Vs vctrl vsense dc 0 ac 1
Rsense vsense 0 100meg
Xlpf vctrl vreg 0 preset lpf

.control
set num_threads=1
op
let ratio = v(vctrl)/v(vreg)
let divider_ua = -i(vreg)*1e6
echo "preset_ratio = $&ratio"
echo "preset_ua = $&divider_ua"

alter vpre dc 0
alter vs ac 0
op
let off_na = abs(i(vreg))*1e9
echo "off_na = $&off_na"

* Impedance from vctrl to vreg, vreg being ac ground
alter vs ac 1
alter rsense 1g
ac dec 1 10k 1g
let y = -i(vs)/v(vctrl)
let w = 2*pi*frequency
let ctotal = imag(y[0])/real(w[0])*1e12
let c2 = imag(y[5])/real(w[5])
let branch = y[2] - j(real(w[2])*c2)
let rzero = real(1/branch)*1e-3
let c2pf = c2*1e12
echo "c_total_pf = $&ctotal"
echo "c2_pf = $&c2pf"
echo "r_kohm = $&rzero"
.endc
.end
