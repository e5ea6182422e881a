# naplo_cp: switch gating made up and down pulses unequal

The hold gating was first a nor2_1 and a nand2_1 for each pair (up switch from nor2 of upb and hold, dump switch from nand2 of up and hold inverted). Driving 20 um and 60 um switch gates from size-1 cells left the down pulse 66 ps shorter than the up pulse at the switches, and the nmos pair broke before it made, so the sink node fell to 0.16 V at every edge. With the reference and feedback edges aligned the pump moved 101 fC a cycle out of vctrl (a copy of the pump bench run at tt on the schematics, first version).

The fix drives every switch gate from and2 or or2 cells (up and dn into and2, upb and dnb into or2), so both paths have two stages and the nmos pair makes before it breaks. The pmos switches were halved to 30 um to lighten the or2 load, and the and2 cells are size 1 so that the up path is not faster than the down path. The aligned charge fell to about 13 fC a cycle in a short run of the same bench. The down switch still opens about 25 ps after the up switch, and the dump node sits 20 mV below vctrl, and this is still open.
