# Mirror source open after the row widened

Seen: signoff extract: 34 NMOS against 32, an unmatched net at (-41.49, 115)
with one source/drain, and dp and dn each with one gate too many.

Cause: the mirror units grew (15u ng=1 to 30u ng=2, now 45u ng=3), and the
sdp and sop tracks still ended at the resistor lines' x, short of the
outermost unit, whose source strip was left on its own.

Fix: the source tracks reach past the outermost unit, and a vertical line that
meets no track of its own net stops layout/core.py with its name. LVS matches.
The device sizes are one-line constants at the top of the script, to be
moved with ip/core.sp.
