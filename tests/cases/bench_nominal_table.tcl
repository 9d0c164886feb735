# Test case: a band table with a code of its own for every band
dict create codes {47 41 36 30 25 21 17 13}
