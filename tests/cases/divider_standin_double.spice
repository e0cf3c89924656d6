* stand-in of lib_rdivider: eight equal 9 kohm units, twice the total
* written for tests/test_rdivider.py; plain resistors, BOT to TOP
.subckt lib_rdivider TOP TAP1 TAP2 BOT VSS
R1 BOT TAP2 9000
R2 TAP2 TAP1 9000
R3 TAP1 N3 9000
R4 N3 N4 9000
R5 N4 N5 9000
R6 N5 N6 9000
R7 N6 N7 9000
R8 N7 TOP 9000
.ends
