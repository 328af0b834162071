# etagear

etagear is a fully integrated switched-capacitor step-down converter on IHP SG13G2. It regulates a 1.00 V rail at up to 2 mA from any input between 1.8 and 3.6 V. The power train is a two-stage folding Dickson converter with a 2/x subconverter (Sarafianos et al., A-SSCC 2015, Sec. II), which gives the ratios 2/3, 1/2, 2/5 and 1/3. Regulation is hysteretic pulse skipping at 100 MHz, and a ratio logic at clk/16 picks the ratio from a divided Vin.

## 1. Block diagram

```
            vin                                                     vout
             |                                                       |
   +---------+----------------------------------------------+        |
   |  etagear_pt   C1 C2 (Dickson)  C3 (2/x)  S1..S12       |--------+---- etagear_dec
   |  bootstrap rails B_R = R + 2 Vout, level shifters      |        |
   +----^-----------------^----------------^----------------+        |
        | g1..g12 (vdbl)  | vdbl           | vtri                    |
   +----+---------+   +---+----------------+---+                     |
   | etagear_drv  |   | etagear_dbl            |<--------------------+
   | fire latch,  |   | vdbl = vout + vdd      |
   | phases, gaps |   | vtri = vdbl + vout     |
   +--^---^---^---+   +------------------------+
      |   |   | p1, p2, half, chg, run
      |   |   +------------------------------+
      |   | dp, dn                           |
   +--+---+------+   vref   +-------------+  |  +--------------+
   | etagear_cmp |<---------| etagear_cmp |  +--| ratio_sel    |
   | vout loop   |          | vin sense   |---->| (clk/16)     |
   +------^------+          +------^------+     +--------------+
          vout                     | sense
                            +------+------+
                            | etagear_vdiv|<--- vin
                            +-------------+
```

## 2. Ports

The top level (spice/etagear.spice) has these ports, in this order.

| Port | Direction | Range | Function |
|---|---|---|---|
| vin | supply | 1.8 to 3.6 V | converter input |
| vout | output | 1.00 V, 0 to 2 mA | regulated rail, 2 nF external load |
| vdd | supply | 1.08 to 1.32 V | always-on controller rail |
| vss | ground | 0 V | common ground and substrate |
| vref | analog input | 1.000 V | reference |
| clk | input | 100 MHz | controller clock |
| en | input | | low holds the converter off and the logic in reset |
| trim3..trim0 | input | | Vout threshold, 6 mV a step, code 8 nominal |
| vtrim3..vtrim0 | input | | Vin comparator threshold, code 8 nominal |
| ratio1, ratio0 | output | | 00 = 2/3, 01 = 1/2, 10 = 2/5, 11 = 1/3 |

## 3. Results

Every figure below comes from the schematic netlists of the leaf cells (no layout exists yet), simulated in ngspice with the kit's models. The block figures come from the sign-off run of CI's configuration (`signoff run signoff/etagear.toml`, corners tt, ss_cold and ff_hot). The converter figures come from `make converter` at tt and 2.4 V only (sweeps/converter.toml), because the converter bench is outside CI for its run time (section 3.3).

### 3.1 Converter

The table below gives the converter at tt (1.20 V, 27 C) and vin 2.4 V, ratio 1/2, trim codes 8 (untrimmed).

| Figure | Limit | Result | Run |
|---|---|---|---|
| Average Vout at 0.2 mA | 0.970 to 1.030 V | 0.972 V | make converter, tt, 2.4 V |
| Average Vout at 2 mA | 0.970 to 1.030 V | 0.978 V | make converter, tt, 2.4 V |
| Untrimmed error at 1 mA | reported | -29.2 mV | make converter, tt, 2.4 V |
| Ripple at 2 mA | at most 50 mV | 43.0 mV | make converter, tt, 2.4 V |
| Undershoot, 0.2 to 2 mA in 10 ns | at most 60 mV | 15.4 mV | make converter, tt, 2.4 V |
| Efficiency at 2 mA, 1 us window | at least 55 % | 50.6 % (missed) | make converter, tt, 2.4 V |

The other input voltages and corners of the converter bench, the ratio walk (vinstep), start-up and the quiescent current are listed with their state in signoff/pending and in section 3.4.

### 3.2 Blocks

The table below gives the block benches on the schematic at the three corners (tt / ss_cold / ff_hot), from CI's sign-off run.

| Bench | Figure | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| cmp | trim step, average over 16 codes | 3.5 to 8.5 mV | 5.99 | 4.10 | 7.71 |
| cmp | smallest trim step | at least 3.0 mV | 5.76 | 4.00 | 7.42 |
| cmp | offset at code 8 | within 3 mV | -0.05 | -0.05 | -0.05 |
| cmp | decision at 5 mV overdrive | at most 1.5 ns | 0.62 | 0.94 | 0.52 |
| cmp | supply current at 100 MHz | (budget 8 uA) | 7.8 | 6.5 | 10.0 |
| vdiv | highest thin-oxide voltage at 3.6 V | at most 1.32 V | 1.271 | 1.240 | 1.303 |
| vdiv | largest ratio error of the 8 settings | at most 0.3 % | 0.12 | 0.11 | 0.58 (missed) |
| nonoverlap | smallest gap between phases | at least 0.3 ns | 0.77 | 1.00 | 0.70 |
| nonoverlap | overlap with a pattern change during pulses | 0 ns | 0 | 0 | 0 |
| nonoverlap | dp to first gate | | 1.79 | 2.48 | 1.57 |
| doubler | vdbl under load | 1.8 to 2.4 V | 2.10 | 1.99 | 2.20 |
| doubler | vtri under load | | 3.04 | 2.93 | 3.14 |

### 3.3 Simulation cost

The converter benches hold 835 MOS instances (power train 198, driver 348, two comparators 98, doubler 35, divider 7, decoupling 1, kit buffers of the co-simulated logic 148), against about 400 in the plan. The quiescent bench holds 1877, because the logic is its gate-level netlist there (1190 MOS). With eight runs side by side on this machine, the converter at tt and 2.4 V took 24.7 minutes for 3.05 simulated microseconds (8.1 CPU-minutes per microsecond), the ratio walk 8.7 and the quiescent bench 9.5, at the top of the plan's estimate of 3 to 9. The converter bench needs 15 runs (12 corner and input points and 3 mismatch samples), about 390 CPU-minutes, and with the other benches a whole sign-off would take about 100 minutes on 8 cores, too close to CI's limit of 120 minutes, so the converter bench runs by make target until device count and windows are cut. CI's own wall time is given in section 3.4.

### 3.4 State of the rows

The table below gives every locked row with its state after CI's sign-off run of this release on a clean clone (51 minutes on 8 cores, of which 49 in the spec check; verdict SIGNOFF OPEN). Rows marked pending are in signoff/pending with their reasons, and the verdict is SIGNOFF OPEN while all that fails is listed there.

| Row | State | Figure or reason |
|---|---|---|
| efficiency, ripple, undershoot | pending | converter bench outside CI; at tt and 2.4 V 50.6 %, 43.0 mV and 15.4 mV |
| vout_light, vout_full and their mismatch rows | pending | no trim procedure yet (code 8); at tt and 2.4 V 0.972 and 0.978 V |
| untrimmed_error (reported) | printed | -29.2 mV at tt and 2.4 V, from make converter |
| startup | pending | Vout does not rise from empty capacitors (etagear design failures, section 6) |
| quiescent | pending | the doubler drains about 2.5 mA at zero load |
| function_tt, function | pending | the ratio walk stops in the solver after the first ratio change at tt; at ss_cold it holds 1/2, 2/5 and 1/3 |
| model_agreement, logic_bench, logic_reset, flow rows | pending | model, logic bench and flow not built yet |
| block rows (cmp, vdiv, nonoverlap, doubler) | met but vdiv_ratio_error | section 3.2 |



## 4. Use

The project needs the sign-off tool `signoff`, which is installed on the machine and not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending).

Run the converter at the typical corner (all four input voltages and the three mismatch samples):

    make converter

Pass the tests (unit tests of the measurement code, then the whole sign-off):

    make check

Other targets: `make converter-corners` (the converter bench at every corner), `make netlist` (xschem netlists of the leaf cells), `make rtl` (the logic's co-simulation library and its gate-level netlist), `make sim BENCH=name CORNER=corner`, `make test` (unit tests only).

## 5. Tools and packages

The flow uses xschem, ngspice 45 with Verilator (`ngspice vlnggen`), Yosys with read_slang, the IHP SG13G2 kit under PDK_ROOT, Python 3 with NumPy and pytest, make and g++. `.ci/run` installs make, g++ and rsync from Debian where they are missing and the Python packages from requirements.txt.

The ratio logic runs in the converter benches through ngspice's d_cosim on a Verilator build, because the Icarus build (ivlng) stalled in this ngspice as soon as five or more of the logic's outputs changed at once (etagear design failures, section 1.1).
