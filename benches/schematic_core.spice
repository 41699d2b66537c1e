* the core bench finds the gating lines under the schematic's names when this is 0
.param core_drawn = 0
