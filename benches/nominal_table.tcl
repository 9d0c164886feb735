# Nominal band table
# Written by benches/trim.tcl (make trim) from the typical schematic at 1.2 V and 27 C. Do not edit.
dict create codes {62 56 50 44 39 35 30 26}
