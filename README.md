# measuredlcpll

measuredlcpll is a 4.0 GHz integer-N charge-pump PLL on SKY130 for the clock tree of a wide memory PHY. It multiplies a 125 MHz reference by 32 around a complementary LC oscillator that runs on its own 1.4 V regulator. A 4-bit switched MIM bank sets the band and a pfet_01v8 varactor tunes within it. The control logic, pll_ctrl, holds the registers and the lock detector, and will calibrate the pump current against the tuning gain measured in the chosen band, so that the loop bandwidth stays near 4 MHz at every corner.

## 1 Block diagram

```
          up, dn            icp        vctrl
ref --> [ pfd ] -------> [ cp ] -----+----------> [ vco, varactor, capbank ] ---> [ outbuf ] ---> clk_p, clk_n
         ^   | win          ^ code   |                 ^ band     |   coil (pi model, outside)
         |   v              |      [ lpf ]  [ vtap ]    |          v
         |  [ pll_ctrl ] ---+---------------+----------+     [ div2_cml ] -> [ div2_cml ] -> [ cml2cmos ]
         |   ^ clk, fb, fbq, good                                                                |
         |   |                                                                                   v
         +---+------ fb, fbq --- [ div2_ms ] <------- [ div2_tspc ] <------- [ div2_tspc ] <-----+

[ bias ] ---> [ ldo ] ---> vreg 1.4 V to the vco            ref inverted ---> [ div2_tspc ] ---> clk 62.5 MHz
```

## 2 Results

RESULTS_TABLE

## 3 Use

The project needs the sign-off command `signoff`, installed on the build machine, besides ngspice 45 with its d_cosim library, Icarus Verilog, Yosys with read_slang, the SKY130 PDK under $PDK_ROOT, and Python 3 with numpy and pytest (`.ci/run` installs the Python packages). Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending.

The closed loop at the typical corner runs and prints its figures with

    make loop

and the unit tests, the logic tests and `signoff run` on every configuration in signoff/ run with

    make test

## 4 Layout of the repository

The table below lists the folders.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and pll.spice for the top level |
| bench/ | ngspice decks and bench scripts |
| rtl/, tb/ | pll_ctrl in SystemVerilog, its testbench and reset test |
| signoff/ | the locked limits, pll.toml and the pending list |
| doc/ | datasheet notes, the design review table, design failure notes, device tables |
| tests/ | unit tests, cases/, fixtures/, faults/ |
