varactor map of one finger size at 4 GHz
* ============================================================================
* varactor_map.spice        varactor Q and capacitance against well voltage
* ============================================================================
.include header.spice
.include cells.spice

.param width=0.5
.param length=0.5
.param fingers=10
.param gate_v=1.0

* ---------------------------------------------------------------- finger geometry
* The gate is fed from one end of each finger (48.2 ohm/sq, W/3L) and the
* well is tapped at both ends (1700 ohm/sq, W/12L). Source and drain share
* fingers, so there are fingers/2 + 1 diffusion strips.
.param total={width*fingers}
.param ends={floor(fingers/2) + 1}
.param gate_ohm={48.2*width/(3*length)/fingers}
.param well_ohm={1700*width/(12*length)/fingers}
.param diffusion={0.29*width*ends}
.param perimeter={2*ends*(width + 0.29)}

* ---------------------------------------------------------------- fingers
vgate  gate 0 dc {gate_v} ac 1
rgate  gate g    {gate_ohm}
vwell  well 0 dc 0
rwell  well b    {well_ohm}
XV     0 g 0 b sky130_fd_pr__pfet_01v8 w={total} l={length} nf={fingers} ad={diffusion} as={diffusion} pd={perimeter} ps={perimeter}

* ---------------------------------------------------------------- well sweep at 4 GHz
.control
let index = 0
foreach volts 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8
  alter vwell dc = $volts
  ac lin 1 4e9 4e9
  let re = real(i(vgate))
  let im = imag(i(vgate))
  echo well$&index = $volts
  echo real$&index = $&re
  echo imag$&index = $&im
  let index = index + 1
end
.endc
.end
