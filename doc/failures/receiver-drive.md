# Receiver drive and the first coarse step

A receiver output stronger than the tap drivers made the first step (tap 0 to tap 1) 149 ps against 92 ps for the others at ss, and two inverters after the amplifier gave 247 to 296 ps of receiver delay at ss.

Fix: one output inverter after the amplifier, sized like a tap driver. The receiver delay is 185 ps at ss and the first step matches the others (line bench, schematic).

These figures come from runs that were not recorded, on netlists from before the first commit (cfd24b2). That receiver was later replaced, as the note on the receiver's headroom describes, and in the CI run of commit daee80e the receiver delay at ss is 204 ps (line bench, schematic).
