# cismix

cismix is a 2.45 GHz low-IF double-balanced Gilbert downconversion mixer for
SKY130, with a start-up offset calibration, for the Bluetooth-band receiver of
a sensor-node chip. A tail-less common-source pair turns the RF voltage into
current, an NMOS quad commutates it at the LO rate, and a folded-cascode stage
passes the 2 MHz IF current through PMOS cascodes into res_high_po loads. PMOS
sources supply the pair's bias at the fold nodes, so the loads carry only a
small fold current and the conversion gain (2/π)·gm·RL is not bound by the
IB·RL drop. A five-transistor OTA holds the output common mode at 0.5·VDD.
After reset a StrongARM comparator reads the IF outputs and a
successive-approximation search sets a 6-bit current-steering trim DAC at the
fold nodes until the IF offset is nulled.

```
            VDD
   ┌─────────┴──────────────────────────────┐
   │  fold_out: M7/M8 sources, M9/M10 cascodes, RL, CM sense
   │     FP ▲                  ▲ FN        │──── IFP, IFN ──► next stage
   │        │   trim_dac ──────┤           │        │
   │  lo_quad (M3..M6) ◄── LOP, LON        │   strongarm ──► DEC
   │        ▲                  ▲           │        │
   │  rf_gm (M1, M2, 100 Ω) ◄── RFP, RFN   │   sar_cal (d_cosim) ──► TRIM, DONE
   │  bias ◄── IREF      cmfb_ota ──► VCMFB│
   └────────────────────────────────────────┘
```

## Results

Every figure below is from a simulation of the schematic (xschem leaves and the
SPICE parents, no layout yet) with the kit's models, made on this machine with
`signoff sim signoff/cismix.toml BENCH --corner CORNER` for the bench and
corner named. Each corner runs at its own temperature (typical 27 °C, slow
-40 °C, fast 85 °C) and again at -40 °C and 85 °C, and the worst of these is
given. Calibration figures are the worst of 10 fixed-seed mismatch samples.
The worst figure of every row was the same in the CI run of
`signoff run signoff/cismix.toml` on a fresh clone (its spec/table.md).

| figure | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| conversion gain, RF at -30 dBm (dB) | ≥ 16 typical, ≥ 12 every corner | 19.6 (19.1 at 85 °C) | 19.5 | 18.1 | gain |
| supply power (mW) | ≤ 10 | 3.03 | 2.50 | 3.60 | gain |
| S11 at 2.45 GHz (dB) | ≤ -10 | -35.0 | -22.8 | -21.7 | s11 |
| offset after trim, worst sample (mV) | ≤ 15 | 4.3 | 3.6 | 7.7 | cal |
| calibration cycles | ≤ 16 | 12 | 12 | 12 | cal |
| trim code over the samples | | 27 to 38 | 27 to 39 | 27 to 38 | cal |
| offset before trim, sigma (mV) | ≤ 40, stretch | 15.7 | 17.1 | 14.0 | cal |
| CM loop phase margin (°) | ≥ 45 | 64.0 | 69.4 | 60.4 | cmfb |
| CM error 2 µs after the supply ramp (mV) | ≤ 20 | 5.0 | 3.6 | 6.5 | startup |
| least Vds - Vdsat of M1, M2 (V) | > 0 | 0.15 | 0.15 | 0.16 | gain |
| least Vsd - Vsat of M7, M9, DAC unit (V) | > 0 | 0.22 | 0.14 | 0.19 | gain |
| OTA tail Vds - Vdsat (V) | > 0 | 0.23 | 0.13 | 0.32 | cmfb |

The calibration search takes DONE high at 1.46 µs in every sample, 12 CLK
cycles after RST_N is released at 255 ns. The model rows (gain agreement and
the compression point), the logic rows and the extracted layout are not built
yet and stand in signoff/pending, which `make test` prints.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| RFP, RFN | input | RF, 100 Ω differential termination, AC coupled |
| LOP, LON | input | LO, 0 dBm from 50 Ω, AC coupled, high impedance |
| IFP, IFN | output | IF, DC coupled, common mode 0.5·VDD |
| IREF | input | 10 µA reference current sunk by the IP |
| CLK | input | 10 MHz calibration clock, 1.8 V CMOS, 40 % to 60 % duty |
| RST_N | input | active-low reset, asserted asynchronously |
| DONE | output | high once the trim code is latched |
| TRIM5 to TRIM0 | output | latched trim code |

The subcircuit is `cismix` in spice/cismix.spice, with the ports in the order
`RFP RFN LOP LON IFP IFN IREF CLK RST_N DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1
TRIM0 VDD VSS`. It includes the core from spice/mixer_core.spice and the seven
leaf cells netlisted from xschem/.

## Calibration

RST_N low holds the trim code at 100000, DONE low and the comparator clock
off. Two CLK rising edges after RST_N rises, the comparator enable rises on a
falling edge, and the comparator then evaluates on every rising edge. The
search takes each decision on the falling edge and sets the next trial bit. The
trials of bits 4, 3 and 2 get one more clock cycle to settle, and the decision
of that cycle is not used. A half-LSB source is steered to FN during the
search, so the final residual lies within ±½ LSB once it is switched off.
After the sixth decision DONE rises and the comparator clock stops, so the
comparator puts no kickback on the IF outputs in normal operation. The search
takes 12 CLK cycles from the release of RST_N.

## Tools and set-up

The project needs ngspice 45 (with XSPICE and d_cosim), xschem, Verilator,
tclsh 8.6 with tcllib, GNU make and the SKY130 kit under `PDK_ROOT`. The
sign-off is made by the `signoff` command installed on the machine. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is listed in signoff/pending.

| command | what it does |
|---|---|
| `make` | netlists the leaves, builds the search library and runs every bench at the typical corner |
| `make test` | builds everything, runs the Tcl tests (`tclsh tests/all.tcl`) and `signoff run` on every configuration in signoff/, then prints signoff/pending |

`bash .ci/run` installs the Debian packages that the build needs (make, git,
tcl, tcllib and g++ for the Verilator library) and then calls `make test`.
The slow-corner DAC step of the design review is
`signoff sim signoff/cismix.toml dac_step --corner slow`.

## Documents

doc/design_review.rst holds the review of the plan, doc/design_notes.rst the
design failures met and their fixes, and doc/ci_time.rst the CPU time of the
sign-off runs.
