# div: prescaler stuck at state 000 with keepers of 40 nm length

## Seen
First cut of the 12-device prescaler flop (1-fin transmission gates, 1-fin feedback inverters
at l = 40 nm holding each latch node): the prescaler stayed in state 000, pck and fb never
moved (own folder, divider alone at 7 GHz, tt, the timing deck of div-device-count.md).
Flop 1's master node rose only to 0.29 V while its input d1 = NOR(q2, q3) was pulled down
from 0.70 to 0.55 V: the keeper's nmos held the node against the 1-fin pmos of the gate.

## Cause
Channel length barely weakens these FinFETs: one fin at 0.70 V and tt gives 43 uA at
20 nm, 35 uA at 40 nm, 25 uA at 80 nm and 16 uA at 150 nm (nmos; pmos 39, 16, 9.5 uA
at 20, 80, 150 nm). A 40 nm keeper is as strong as the 1-fin write path.

## Fix
Keepers at l = 100 nm (about 0.4 of a 1-fin device), write paths at 2 fins (transmission
gates, the master's output inverter, the next-state gates of the prescaler). In
pulse_swallow the master nodes, written by 1-fin series stacks, are held by clocked
inverters instead (no fight); only the slave nodes, written by the 2-fin master gate, have
weak keepers.
