# naplo_cp: fingered output devices broke the mirror ratio

To cut the drain capacitance of the up sink and the down source, their output devices were drawn with ng=4 while the diodes stayed at ng=1. The kit's model does not scale current with fingers at the same total width, so the up current fell to 491 uA and the down current rose to 1227 uA at code 4 (pump DC test deck at tt, schematic of naplo_cp with naplo_bias). The fix draws every device of a mirror with the same ng (all ng=1 in this cut). Fingered outputs need fingered diodes of the same finger width.
