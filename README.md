# Ketfe

Ketfe is one channel of a binary silicon-strip readout chip on IHP SG13G2. A
strip's charge is amplified, shaped into a unipolar pulse of about 23 ns
peaking time and compared with a trimmed threshold, so that a hit bit is ready
within one 25 ns bunch crossing. A charge injector and a test-mode sequencer
with a hit counter let a wafer prober scan the channel without a sensor. The
front end follows the ABCStar chain (Development of the front end amplifier
circuit for the ATLAS ITk silicon strip detector, sections 3.1 to 3.4).

```
 VINJREF INJ_CODE[7:0] STROBE TEST_EN
     |        |          |      |
   +-------------------------------+
   | injector: reference loop, DAC |
   | R1, R2 (rsil), switch, Cinj   |
   +---------------+---------------+
                   | IN
 strip -- IN --> preamp --> booster --> shaper --> disc_pair --> disc_stage --> HIT --> ketfe_seq
 5 pF            TIA        CS, x-8     DC block,      ^              limiters,           strobes,
 0-100 nA        Rf, Cf     R2 || C2    DDA, RC        VTH            followers,          capture latch,
                                                       trimdac <- TRIM[4:0]   CMOS out (VDDD)     hit counter
```

All transistors are sg13_lv devices and all passives are the kit's rhigh,
rppd, rsil and cap_cmim. The leaf cells are xschem schematics in `xschem/`.
The discriminator (`spice/disc.spice`) and the channel (`spice/ketfe.spice`)
are hand-written SPICE subcircuits. The sequencer is SystemVerilog in `rtl/`.

## Results

RESULTS_TABLE

## Ports

| Port | Kind | Function |
|---|---|---|
| IN | analog | strip input, DC-coupled, electron signal |
| HIT | digital out, VDDD | high while the shaped pulse is above threshold |
| VTH | analog in | threshold from the global DAC, drives gates only |
| VINJREF | analog in | injector reference, 0.2048 V for 0.04 fC a code |
| INJ0 to INJ7 | digital in | injector code |
| STROBE | digital in | high shorts R2; the rising edge injects |
| TEST_EN | static | low powers the injector down and holds its switch on |
| TRIM0 to TRIM4 | static | threshold trim, code 16 gives no offset |
| IBPRE, IBAMP, IBDISC, IBTRIM, IBINJ | bias in | sunk into NMOS diodes, 5, 5, 4, 2 and 2 uA |
| VDDA, VSSA | supply | analog, 1.14 to 1.26 V |
| VDDD, VSSD | supply | discriminator output stage and logic |

## Use

The project needs `signoff`, the group's sign-off command, besides ngspice 45,
xschem, Icarus Verilog and the IHP SG13G2 kit under `PDK_ROOT`. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list, `signoff/pending`, which CI prints.

```
make         # netlists, sequencer, and the pulse bench at the typical corner
make test    # everything from source, unit tests, signoff run on each configuration
```

`make` prints the gain, the peaking time and whether a 2 fC pulse fired at
tt. `signoff sim signoff/ketfe.toml BENCH --corner tt` runs one bench while
designing. Design decisions and failures are in `doc/design_notes.rst`, and
the review findings with their tests in `doc/design_review.rst`.
