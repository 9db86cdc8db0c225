# Replica comparator

The replica comparator (`refcomparator`) compares the replica output VREP with the reference VREF in the bias calibration. It is an NMOS-input StrongARM followed by the same NAND SR latch and output buffer as the quantizer comparator, with the same pins. In `lysdelta_trim` it gets INP = VREP, INN = VREF, CLK = CCLK and LE = REN. OUT is high when INP was above INN at the strobe, which means that the replica draws more than IREF.

The quantizer comparator served here until its offset at the low common mode set the calibration error (see the note on comparator offset at 0.15 V common mode). VREF sits at 0.38 V at fast and 0.47 V at slow, where the PMOS pair of that cell leaves saturation before its latch regenerates. An NMOS pair at this common mode keeps about 0.8 V between its drain and the point where it would leave saturation, so the latch decides after the pair has built up its full gain. The pair also runs near weak inversion, where its gm/Id and so its gain ahead of the latch are highest.

## Operation

While CLK is low, the tail switch MTAIL is off and four PMOS reset DP, DN, OP and ON to VDD. No current flows in this state.

When CLK rises, the input pair MINP and MINN discharges DP and DN. The side with the higher gate voltage falls faster. Once DP or DN is a threshold below VDD, the latch NMOS MXP and MXN conduct, OP and ON fall, and the latch PMOS MLP and MLN restore the winning side to VDD. With INP above INN, OP ends at VSS and ON at VDD, as in the quantizer comparator.

OP and ON drive two identical inverters, which keep their loads independent of the stored result (see the note on comparator decisions that followed the previous result). A second inverter on each side gives OPD and OND, which are low once OP or ON has fallen and high in reset. They set and reset the NAND SR latch while LE is high. When CLK falls, both are high and the latch holds the decision until the next strobe. The logic samples CMP at the next rising CLK edge, so only the time from the CCLK rise to its fall (about 3 to 4 ns) counts for the decision.

| Device | Size (W / L, fingers) | Reason |
|---|---|---|
| MINP, MINN | 16 um / 0.5 um, 4 | 8 um2 each for threshold matching, and a long channel so that the absolute length mismatch of the kit matters little |
| MXP, MXN | 2 um / 0.5 um | latch NMOS with a long channel, because its mismatch is divided only by the pair's gain |
| MLP, MLN | 2 um / 0.5 um | latch PMOS, matched in length to the NMOS |
| MTAIL | 4 um / 0.13 um | switch, keeps TAIL near VSS |
| reset PMOS | 0.5 um / 0.13 um | small to keep DP, DN, OP and ON light |
| buffers, SR latch, output | 0.3 to 1 um / 0.13 um | drive one bridge input, so they are minimum-sized |

The schematic carries 0.5 to 1.5 fF of estimated wiring on each internal node. It contains 37 MOSFETs. It has no kickback dummies (see below).

## Design checks

The check of the quantizer comparator also runs this cell with `--cell refcomparator`, which wraps it under the name its decks use. You run it from the project root after `make netlists`:

```
python3 benches/checks/comparator_delay.py --cell refcomparator --corners slow,fast --cm 0.38,0.47
python3 benches/checks/comparator_delay.py --cell refcomparator --corners "" --cm 0.38,0.47 --samples 12 --offset-corners fast
```

| Figure, 1 mV input | slow | fast |
|---|---|---|
| CLK to output, 0.38 V common mode (ps) | 2058 | 1054 |
| CLK to output, 0.47 V common mode (ps) | 1344 | 1002 |
| Largest kick on one input (fC) | 16.9 | 29.1 |
| Largest difference of the kick between the inputs (fC) | 1.1 | 1.8 |
| Supply power, output toggling every 10 ns (uW) | 4.0 | 7.5 |
| Supply current in reset (nA) | 2 | 61 |

| Offset, 12 seeds, fast | 0.38 V | 0.47 V |
|---|---|---|
| Sigma (mV) | 2.77 | 3.46 |
| Mean (mV) | +0.92 | +1.25 |
| Largest sample (mV) | +4.75 | +5.75 |

The quantizer comparator gave 7.67 mV sigma at 0.45 V at fast with the same seeds, and more at 0.38 V. Every sample tripped within the staircase. The offset at slow and tt and the delay at tt were not run.

The slowest decision, 2.06 ns at slow and 0.38 V, fits in the CCLK pulse. At slow VREF sits at 0.47 V, where the decision takes 1.34 ns. A smaller input takes longer, and an input too small to resolve before CCLK falls leaves the previous decision in the SR latch. That error is below one step of the search.

The kick is the charge that the pair's channel draws from the inputs when the tail turns on, and it is almost the same on both inputs. It is 10 to 15 times the quantizer comparator's, because that cell has dummies and this one has none. VREP and VREF are driven by the replica and the reference NMOS, which settle over the 7 cycles before the next strobe, so a common-mode kick after the decision costs nothing. The calibration bench contains the kick on the real nodes, and its figures include it.

## Power after DONE

CCLK stays low after DONE, so the cell is in reset and draws leakage only. Its output latch follows REN, so it is not clocked either. The calibration bench reads 0.026 uA on the search supply between clock edges after DONE at fast (`trim_leak_ua`), against 0.092 uA with the quantizer comparator in its place.
