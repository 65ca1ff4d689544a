* ------------------------------------------------------------------------------
* kq_top.spice -- kaza-quad macro, loop closed with its amplitude control
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Routes from the core to the pins and to the amplitude loop, about 200 um each
* at 0.2 fF/um. The control nets are slow, so only their coupling into the
* detector input is worth modelling as a load. loop_a and loop_b cross the
* core's width (about 350 um), and bias branches to the core, both detectors
* and the OTA (about 300 um).
.subckt kq_top_wires iout qout isense isense_rep loop_a loop_b vpk vset vctl
+ vref bias itarget en vss
Ciout       iout       vss  40f
Cqout       qout       vss  40f
Cisense     isense     vss  30f
Cisense_rep isense_rep vss  30f         $ as isense, B's x+ loaded as A's x-
Cloopa      loop_a     vss  70f
Cloopb      loop_b     vss  70f
Cvpk        vpk        vss  20f
Cvset       vset       vss  20f
Cvctl       vctl       vss  40f
Cvref       vref       vss  40f
Cbias       bias       vss  60f
Citarget    itarget    vss  40f
Cen         en         vss  40f
.ends kq_top_wires

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
* The replica detector loads section B's spare output as the real one loads A.
* Its target input is grounded, so its own reference branch stays off.
.subckt kq_top iref en code5 code4 code3 code2 code1 code0 iout qout vdd vss

Xcore loop_a loop_b isense iout loop_b loop_a isense_rep qout vref vctl bias
+     code5 code4 code3 code2 code1 code0 vdd vss kq_core

Xpeak isense     itarget en vpk  vset  bias vdd vss kq_peak
Xrep  isense_rep vss     en vpk2 vset2 bias vdd vss kq_peak
Xota  vset vpk en vctl bias vdd vss kq_ota
Xbias iref en bias vref itarget vdd vss kq_bias

XW    iout qout isense isense_rep loop_a loop_b vpk vset vctl
+     vref bias itarget en vss kq_top_wires

.ends kq_top
