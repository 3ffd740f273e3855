* ==============================================================================
* vtoi.spice                    V-to-I converter, OTA and stage closed
* ==============================================================================
.subckt vtoi VDD VSS VREF IMST

xota   VDD VSS VREF VR PG VG ota
xstage VDD VSS VG VR PG IMST vtoi_stage

* wire loads between the blocks
xwvg VG VSS cparasitic c=5f
xwvr VR VSS cparasitic c=5f
xwpg PG VSS cparasitic c=10f

.ends vtoi
