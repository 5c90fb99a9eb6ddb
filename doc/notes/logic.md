# dvoe_logic notes

## Reset test counted known outputs as unknown

The first reset test reported 7 unknown output bits while every output printed as 0 or 1. The count used `$isunknown` on single bit-selects inside an automatic task, which returned true for known bits in Icarus 13. The bench now tests each bit against `1'b0` and `1'b1` with `!==`, and the count is 0.
