# made-up macro

## 6 Layout

Its area (kq_core.area_um2) is 4321 um2.
