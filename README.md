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

RESULTS_TABLE

## 4. Use

The project needs the sign-off tool `signoff`, which is installed on the machine and not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending).

Run the converter at the typical corner (all four input voltages):

    make converter

Pass the tests (unit tests of the measurement code, then the whole sign-off):

    make check

Other targets: `make netlist` (xschem netlists of the leaf cells), `make rtl` (the logic's co-simulation library and its gate-level netlist), `make sim BENCH=name CORNER=corner`, `make test` (unit tests only).

## 5. Tools and packages

The flow uses xschem, ngspice 45 with Verilator (`ngspice vlnggen`), Yosys with read_slang, the IHP SG13G2 kit under PDK_ROOT, Python 3 with NumPy and pytest, make and g++. `.ci/run` installs make, g++ and rsync from Debian where they are missing and the Python packages from requirements.txt.

The ratio logic runs in the converter benches through ngspice's d_cosim on a Verilator build, because the Icarus build (ivlng) stalled in this ngspice as soon as five or more of the logic's outputs changed at once (doc/failures.rst, 1.1).
