# etagear

etagear is a fully integrated switched-capacitor step-down converter on IHP SG13G2. It regulates a 1.00 V rail at up to 2 mA from any input between 1.8 and 3.6 V. The power train is a two-stage folding Dickson converter with a 2/x subconverter (Sarafianos et al., A-SSCC 2015, Sec. II), which gives the ratios 2/3, 1/2, 2/5 and 1/3. Regulation is hysteretic pulse skipping at 100 MHz, and a ratio logic that moves at clk/16 picks the ratio from a divided Vin.

This release is the redrawn circuit: every leaf cell is a wired xschem drawing, gate drive is drawn only when pulses fire, and the converter bench runs in CI. It does not yet do its job at every point (section 3.4).

## 1. Block diagram

```
            vin                                                       vout
             |                                                         |
   +---------+------------------------------------------------+        |
   |  etagear_pt   C1 C2 (Dickson)  C3 (2/x)  S1..S12, Cin     |--------+---- etagear_dec
   |  8 level shifters, 9 rail refills, bootstrap rails        |        |
   +----^-----------------^----------------^-------------------+        |
        | g1..g12, gXn    | vdbl           | vtri                       |
   +----+---------+   +---+----------------+---+                        |
   | etagear_drv  |   | etagear_dbl            |<-----------------------+
   | pulse latch, |   | vdbl = vout + vdd      |
   | non-overlap, |   | vtri = vdbl + vdd      |
   | 9 channels   |   | pumped once per pulse  |
   +--^---^---^---+   +---^--------------------+
      |   |   |  pump ----+
      |   |   +-- hold, half, channel bits ----------+
      |   | dp                                       |
   +--+---+------+   vref   +-------------+  vinhi +-+------------------+
   | etagear_cmp |<---------| etagear_cmp |------->| ratio_sel          |
   | vout loop   |   req -----------------------> | ripple clk/16,     |
   +------^------+          +------^------+  vclk  | hold sequence      |
          vout                     | sense  <------+--------------------+
                            +------+------+  vsel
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

Every figure below comes from the schematic netlists of the leaf cells (no layout exists yet), simulated in ngspice with the kit's models, at the corner named. No figure comes from the model, which does not exist yet.

### 3.1 Converter

The table below gives the converter bench at tt (1.20 V, 27 C), trim codes 8 (untrimmed), from `make converter` (signoff sim at tt) on the schematic. The converter regulates at 2.4 V in 1/2. At the other input voltages its bootstrap rails decay under the 2 mA load and Vout collapses (etagear design failures, section 7.8).

| Figure | Limit | 2.0 V (2/3) | 2.4 V (1/2) | 3.4 V (1/3) |
|---|---|---|---|---|
| Efficiency at 2 mA, 1 us window | at least 55 % | -47.5 % | 58.4 % | -4.0 % |
| Average Vout at 0.2 mA | 0.970 to 1.030 V | 0.887 V | 0.999 V | 0.997 V |
| Average Vout at 2 mA | 0.970 to 1.030 V | 0.311 V | 0.998 V | 0.727 V |
| Untrimmed error at 1 mA | reported | -33.1 mV | -22.0 mV | -2.7 mV |
| Ripple at 2 mA | at most 50 mV | 657 mV | 27.2 mV | 457 mV |
| Undershoot, 0.2 to 2 mA in 10 ns | at most 60 mV | 226 mV | 13.3 mV | 47.5 mV |

At 2.8 V (2/5) the run gave no efficiency figure, because no phase-1 pulse fired near the end of the window. The three mismatch samples at 2.4 V gave efficiencies of 59.0 % and 57.4 % and a collapse in the third (Vout 0.246 V at 2 mA).

SIGNOFF_RESULTS

## 4. Use

The project needs the sign-off tool `signoff`, which is installed on the machine and not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending).

Run the converter at the typical corner (all four input voltages and the three mismatch samples):

    make converter

Pass the tests (unit tests of the measurement code, then the whole sign-off of every configuration in signoff/):

    make check

Other targets: `make netlist` (xschem netlists of the leaf cells), `make rtl` (the logic's co-simulation library and its gate-level netlist), `make sim BENCH=name CORNER=corner`, `make signoff`, `make test` (unit tests only), `make count` (MOS instances of the converter benches).

## 5. Tools and packages

The flow uses xschem, ngspice 45 with Verilator (`ngspice vlnggen`), Yosys with read_slang, the IHP SG13G2 kit under PDK_ROOT, Python 3 with NumPy and pytest, make and g++. `.ci/run` installs make, g++ and rsync from Debian where they are missing and the Python packages from requirements.txt.

The ratio logic runs in the converter benches through ngspice's d_cosim on a Verilator build, because the Icarus build (ivlng) stalled in this ngspice as soon as five or more of the logic's outputs changed at once (etagear design failures, section 1.1). Each of its outputs reaches the analog blocks through a kit inverter (sg13g2_inv_1). The quiescent figure adds the supply current of the logic's synthesised gate-level netlist, run on its own with the same clock, to that of the converter bench, so that no converter deck carries the 1200 transistors of the gate-level logic.
