# Rules bench: a layout measure in an analog configuration

Seen: the first `signoff run signoff/core.toml` with the rules bench gave no
value for any of its six rows: "the command of bench rules never read
$SIGNOFF_NETLIST, so its figures are not this circuit's". Without `cell`, the
bench is refused for naming no cell.

Cause: in a configuration of kind analog, a command bench is taken as a
measure of the extracted circuit, and layout/rules.py read only the GDS.

Fix: the bench passes `--netlist $SIGNOFF_NETLIST`, and rules.py checks that
every MOS gate of the GDS (kind, width, length) is one of the extracted
netlist and the other way round. On a mismatch it prints nothing and exits
non-zero, so a stale or foreign GDS can no longer be measured in place of the
extracted core. The core matches on all 130 gates.
