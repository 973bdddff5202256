# Standby bench: a start-up tail read as standby current

## 1 Failure

After the ring's current was raised four-fold, `make standby` read 180.9 uA at tt against 90.7 uA before, although an operating point of the stopped oscillator alone (scratch deck, tt, 25 C) drew 0.14 uA from the ring's supply.

## 2 Cause

The bench started from zero with uic and averaged the supply current from 24 to 40 ns. In standby band_dac and vco_gm sink nothing, so the ring's PMOS diode charges itune towards the supply through its own subthreshold current, which falls only slowly with time, and the headers and the NMOS copy mirror that current into the stages. The tail grows with the capacitance on itune, so the four-fold ring showed four times more of it. It was in the earlier figure too.

## 3 Fix

The bench starts from the operating point of standby, the state that the chip holds, with a 10 Gohm shunt on every node because that operating point failed at tt without aid. It reads 64.5 uA at tt with the reference running. A chip that enters standby from running sees the tail once, decaying as itune settles.
