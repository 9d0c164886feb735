# Nominal band table
# Written by benches/trim.tcl (make trim) from the typical schematic at 1.2 V and 27 C. Do not edit.
dict create codes {63 56 50 45 40 35 30 26}
