Logic testbench missed a capture race
=====================================

Symptom: RTL that captured on the deciding edge still passed its testbench.

Cause: the zero-delay testbench held the old digits through that edge.

Fix: the testbench makes the digits unknown from 0.5 ns before to 1 ns after each decision.
