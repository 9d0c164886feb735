# Nominal band table
# Written by benches/trim.tcl (make trim) from the typical schematic at 1.2 V and 27 C. Do not edit.
dict create codes {63 58 52 47 42 37 32 28}
