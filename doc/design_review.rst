Design review cases that held for the plan
==========================================

Cases found by reading the plan and the specification, each checked here by the shortest run
that shows it. A case is entered only where it held for the plan.

Linearity over the input range
------------------------------

The weight's linearity is promised within 1 LSB over 0.2 to 20 uA, but the plan judged INL and
DNL with mismatch only at 10 uA, and the code-128 ratio over the range without mismatch. In weak
inversion (0.2 uA) a unit's current spread is set by its threshold spread over n·UT and no
operating point helps, so a cell that passes every row at 10 uA can miss by far at 0.2 uA; and
code 255 at 20 uA, where the conveyors have the least headroom, had no check of its absolute
weight.

Rule kept: the project's configuration runs the dc bench with the 30-sample mismatch run at
0.2 and 20 uA (rows ``inl_range`` and ``dnl_range``, held to the specification's INL and DNL
limits) and the func bench's absolute weight at codes 0 to 255 at 0.2 and 20 uA at every corner
(row ``function_range``); the mismatch model sizes the ladder at 0.2, 10 and 20 uA. The figures
and whether they are met are in the review table (``docs/review.md``) and, where unmet, in
``signoff/pending``.
