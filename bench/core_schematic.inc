* ---------------------------------------------------------------
* core_schematic.inc  core simulated from its leaf schematics
* ---------------------------------------------------------------
.param core_extracted=0
