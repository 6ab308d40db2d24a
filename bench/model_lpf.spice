* model lpf: admittance of the loop filter for the R, C1 and C2 fit
.include header.spice
.include cells.spice

* ---------------------------------------------------------------- filter
Vin   in  0  dc 0 ac 1
Xlpf  in  0  lpf

* ---------------------------------------------------------------- sweep
.control
ac dec 10 1k 10g
let fr = real(frequency)
let yr = real(-i(vin))
let yi = imag(-i(vin))
echo lpf_frequency : $&fr >> lpf.txt
echo lpf_real : $&yr >> lpf.txt
echo lpf_imag : $&yi >> lpf.txt
.endc
.end
