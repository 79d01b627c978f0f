# fourfold-interval

fourfold-interval is a time-to-digital converter macro for the IHP SG13G2 process. It timestamps the interval between a START and a STOP edge with an LSB of 156.25 ps over 10.24 us, from a 100 MHz clock, for the ranging block of a duty-cycled radio. It uses Nutt's method: a coarse counter counts whole clock periods, and two dual-slope interpolators stretch the start and stop residues by 64 so that the same clock can count them. Each interpolator's stretch factor is trimmed at production test and held, so the macro needs no calibration at wake-up.

```
 IBIAS 10 uA --> tdc_bias --VBP,VBC--+----------------------------------+
 PD ----------> tdc_powerdown -CLKG->|  tdc_channel (start, stop)       |
                                     |  tdc_frontend   event, end flops |<-- START or STOP
 TRIM_START/STOP[5:0] -------------->|  tdc_interpolator  I1, C1, C2    |
                                     |  tdc_ramp_source   I2 and trim   |
                                     |  tdc_comparator    C2 against C1 |--CMP, BEG--+
                                     +---------------^------------------+            |
                                       ARM SYNC CALGO CLR                            |
 START STOP CLK CAL[1:0] RST_N PD --> tdc_control (SystemVerilog) <------------------+
                                      synchronizers, coarse counter, sequencers,
                                      fine counters, calibration pulses --> CODE, VALID
```

During a residue r (one to two clock periods, from the event to the second clock edge after it) a cascoded 20 uA PMOS source charges C1 = 1.3 pF of cap_cmim. A second source of I/8 then ramps C2 = 8·C1 from zero until a PMOS-input StrongARM comparator, clocked at 100 MHz, sees C2 pass C1. The fine counter counts the clock edges of the ramp, N = ceil(K·r/T + θ) with K = 64, and the interval is

    t/LSB = 64·Nc + 64·(N1 − θ1)/K1 − 64·(N2 − θ2)/K2

where Nc is the signed difference of the coarse counts captured at the two end edges, and K and θ are each channel's stored stretch factor and offset.

## Set-up

The PDK must be under `$PDK_ROOT/ihp-sg13g2`, with ngspice 45, Icarus Verilog 13 and Yosys on the path. Debian's python3-numpy and python3-pytest serve the benches and the tests.

Sign-off needs the `signoff` command. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

One conversion of the whole macro at typical (trim, calibration, then 4.1 ns and 1100.3 ns), printing the codes and errors:

    make convert

All tests: measurement code, the logic testbench, the logic in ngspice behind kit buffers, and `signoff run` on every configuration in `signoff/`:

    make test

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (sg13_lv devices and kit cells) |
| rtl/ | tdc_control in SystemVerilog, its Icarus build and its Yosys synthesis to kit cells |
| benches/ | ngspice decks and the command benches that run them |
| tools/ | deck assembly, measurement and run-time code used by the benches |
| tests/ | unit tests of the measurement code and the logic testbench |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review table and design failures |
