model_agreement, attempt 1
==========================

Change: first cut of ``model/patro.va`` and ``scripts/model_bench.py``. The
feedforward, stage 1 and second stage were each a symmetric tanh
(``q tanh(g x / q)``) fitted to the amplifier's sweeps of fb from 0.35 to
0.85 V and of V1 0.3 V either side of vr, with first-order lags from a 50 mV
fb step and the shift of vr that the gate couples in through MQ.

Figures (``signoff sim signoff/patro.toml model``, working tree on commit
5b71e77, model against the extracted core):

========  ==========  =====  =====
Corner    Transistor  Model  Error
========  ==========  =====  =====
tt        163.3 mV    142.3  21.0
ss_cold   152.5 mV    136.5  16.0
ff_hot    no value
========  ==========  =====  =====

Why it fell short: on ff_hot the bench stopped on a fit. The second stage at
0.3 mA turns over beyond 0.25 V of V1, and the feedforward bends upwards
before it saturates, which a plain tanh does not follow.
