* ---------------------------------------------------------------
* core_extracted.inc  core simulated from its extracted layout
* ---------------------------------------------------------------
.param core_extracted=1
