# made-up macro

## 1 Block diagram

A made-up diagram for the datasheet tests.

```
   en --> [ section A ] --> [ section B ] --> iout, qout
```

## 2 Pins

The pins are listed below.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | made-up supply |
| en | input | high runs the oscillator |

## 6 Layout

Its area (kq_core.area_um2) is 4321 um2.
