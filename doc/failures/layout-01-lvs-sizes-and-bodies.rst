Layout script: PMOS bodies and finger widths
============================================

Symptom: the first extractions of the drawn first stage did not match the schematic
(``signoff extract signoff/mdac_cmff.toml mdac_cmff``). First every PMOS body was on its own well net
("port VDD lacks 113 pfet_01v8 body, 41 pfet_01v8_lvt body"). Once that was mended, the coarse cascode XM2C of
both ramp sources came out at W = 20 instead of 24, and later the ZCD input pairs at half their width.

Cause: three slips in the script's arithmetic, none in the circuit. The procedure that places a transistor
reused the name of its body net for a coordinate of the gate contact, so every guard ring was wired to a track
named after a number. Tcl divides two integers as integers, so 24 um over five fingers gave fingers of 4 um.
The matched-pair procedure counted its fingers for the pair instead of for each device.

Fix: the body net has its own name, the finger width is computed in floating point, and a pair draws the
finger count of one device for each of its two devices (ABBA). The same command then wrote
``build/extracted/mdac_cmff.spice``, and ``signoff run signoff/mdac_cmff.toml --only drawn`` passed LVS.
