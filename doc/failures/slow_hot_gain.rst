Gain collapse at slow_hot
=========================

The sparam bench gives 23.7 dB at typ but 5.9 dB at slow_hot.

Cause. The constant-gm bias raises VB at 125 C (0.76 V against 0.70 V at typ), while the
hv cascode in the slow process with its gate at 1.35 V cannot carry the resulting
quiescent current. The lv drain sits at 0.32 V, the common-source device is in triode, and
its gm falls from 0.42 S to 0.19 S. With a lower VB (a mirror ratio of 30 instead of 64)
slow_hot gives 16.3 dB, but typ Psat then falls under 16 dBm.

Status. Not fixed. The gain row is pending at slow_hot. A bias that follows the current
that the cascode can carry (a replica of the whole stack) is the likely fix.
