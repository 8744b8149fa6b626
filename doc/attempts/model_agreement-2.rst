model_agreement, attempt 2
==========================

Change: the feedforward got an upward bend (``expand``, 1/V^2) and each
curve separate limits for either sign. The limits were still fitted, as in
attempt 1, to sweeps that do not reach them.

Figures (``signoff sim signoff/patro.toml model``, working tree on commit
5b71e77, model against the extracted core):

========  ==========  =====  =====
Corner    Transistor  Model  Error
========  ==========  =====  =====
tt        163.3 mV    143.9  19.4
ss_cold   not run
ff_hot    no value
========  ==========  =====  =====

Why it fell short: on ff_hot the fitted largest pull-down at 10 and 16 mA
ran to 5.5 mA, an extrapolation of a sweep that ends at 0.25 V, so its law
over the pass current did not fit. Attempt 3 widens the fb sweep to
0.2 to 1.0 V, takes the largest currents as measured and fits only the gain
and bend within 0.25 V.
