# made up

## tt_027C_1v80 (VDD 1.8 V, 27 C)

| block | netlist | eval delay [ps] | eval delay / hd-only | energy / hd-only |
|---|---|--:|--:|--:|
| domino | schematic | 800 | 0.40 | 4.1 |
| odd/even | extracted-routed | 900 | 0.45 | 3.3 |

## ss_125C_1v60 (VDD 1.6 V, 125 C)

| block | netlist | eval delay [ps] | eval delay / hd-only | energy / hd-only |
|---|---|--:|--:|--:|
| domino | schematic | 1200 | 0.39 | 3.8 |
| odd/even | extracted-routed | 1300 | 0.48 | 3.2 |
