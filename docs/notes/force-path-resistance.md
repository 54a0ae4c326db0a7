# vctrl_force: the ladder behind the switch sets the force settle (second plan review)

**Seen.** The plan bounded only the switch (<= 1 kOhm) and allowed 8 reference cycles (32 ns) to
settle vctrl and vcp after each force step. A review of the plan found that a 20 uA ladder
(35 kOhm, about 8 kOhm at its taps) behind the switch gives tau = 8 kOhm * 18.3 pF ~ 170 ns into
Cp + C2, so the Kvco counts would start long before the levels arrive.

**Cause.** The whole force path is tap Thevenin resistance + level gate + series gate, charging
Cp + C2 = 18.3 pF; the ladder term was left out of the budget.

**Fix.** bias_gen's ladder is 5 kOhm (140 uA, 0.098 mW at tt), taps 1.15..1.25 kOhm; the switch
(level gate 32+32 fins, series gate 32+32 fins to vcp) adds about 0.55 kOhm. The bench `force`
measures the whole path from the settle's tail: `signoff sim signoff/balro.toml force --corner tt`
gives tau_ns = 31.8, r_force_ohm = 1739, t_settle_ns = 160.8 (vctrl and vcp within 1 mV after
vlo -> vhi; 148.4 for vhi -> vlo), settle_cycles = 41, about 5 tau. At `--corner ss` (0.665 V,
125 C, rfac 1.15, cfac 1.10): tau_ns = 41.9, r_force_ohm = 2086, t_settle_ns = 213.0,
settle_cycles = 54; at `--corner ff`: 22.7 ns, 1380 Ohm, 116.2 ns, 30 cycles. A small-current DC
check in the same bench puts the switch alone (level + series gate) at 585 / 838 / 387 Ohm
(tt / ss / ff, worst level: vhi; tt through signoff, ss and ff from a local copy of the deck with
the transient cut short). The sequencer must wait settle_cycles of the worst corner
(54 at ss) after each force step instead of 8.
