# Nominal band table
# Written by trim/bench.tcl (make trim) from the typical schematic at 1.2 V and 27 C. Do not edit.
dict create codes {50 44 38 33 28 23 19 15} expect {6160949081.053277 4953229134.439942}
