model_agreement, attempt 3
==========================

Change: a new block run, ``benches/model/core.sp``, on the extracted
``patro_core``. The gate and V1 are held through their flat names (``vg``,
``xea_v1`` against ``xea_vr``) and vout and fb are sources, so the loop is
open. Its 20 ns ramps of vg, vout, V1 and fb give the gate's and V1's
capacitances to ground (each node's total less its share to vout) and the
capacitance at fb. Its 50 mV fb step at 1 mA gives the lags of the
feedforward and of stage 1. These replace the values that the amplifier's
schematic gave. Cf and Cm are still read on the schematic, so that the model
follows a change of either.

The wiring of the drawn core roughly doubles the feedforward's lag (at tt
9.9 ns against 5.1 ns on the schematic, 11.3 ns at ff_hot), and the lag is
what the load-step dip is most sensitive to. On the other hand the extracted
gate has less capacitance to ground than the schematic: less than the pass
device's own cgs at ff_hot, where ``cvg`` is clamped at zero.

Figures (``signoff sim signoff/patro.toml model --corner C -j 1``, working
tree on commit f566a6d, model against the extracted core):

========  ==========  ========  =======
Corner    Transistor  Model     Error
========  ==========  ========  =======
tt        163.3 mV    150.3 mV  13.0 mV
ss_cold   152.5 mV    143.6 mV   8.9 mV
ff_hot    185.4 mV    171.0 mV  14.4 mV
========  ==========  ========  =======

The model is still optimistic at every corner. Left for a later attempt: the
amplifier's strengths follow the pass current with no lag of their own,
where the sense devices take about 10 ns to move the tail current, and the
gate's capacitance to vin could come from the core as well as its capacitance
to ground.
