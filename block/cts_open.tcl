# CTS reconnects every sink of a clock net to its tree, and an instance marked dont_touch
# refuses that, so the marks are lifted for CTS alone and set again after it.
unset_dont_touch [get_cells *]
