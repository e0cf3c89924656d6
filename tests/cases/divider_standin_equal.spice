* stand-in of lib_rdivider: eight equal 4.5 kohm units
* written for tests/test_rdivider.py; plain resistors, BOT to TOP
.subckt lib_rdivider TOP TAP1 TAP2 BOT VSS
R1 BOT TAP2 4500
R2 TAP2 TAP1 4500
R3 TAP1 N3 4500
R4 N3 N4 4500
R5 N4 N5 4500
R6 N5 N6 4500
R7 N6 N7 4500
R8 N7 TOP 4500
.ends
