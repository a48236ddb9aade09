* gisbulkrect: 915 MHz rectifier macro
.subckt gisbulkrect RFP RFN RFPB RFNB VOUT VSS TEST PGOOD TB_PWP TB_PWN TB_NWP TB_NWN TB_VOUT
xcore RFP RFN RFPB RFNB VOUT VSS PWP PWN NWP NWN rectcore
xclamp VOUT VSS clamp
xdet VOUT VSS PGOOD pgood
xtest TEST VOUT VSS PWP PWN NWP NWN TLOAD TB_PWP TB_PWN TB_NWP TB_NWN TB_VOUT testgate
xload TLOAD VSS tload

* wire loads
cwtest TEST VSS 10f
cwpgood PGOOD VSS 10f
cwtload TLOAD VSS 15f
cwtb1 TB_PWP VSS 20f
cwtb2 TB_PWN VSS 20f
cwtb3 TB_NWP VSS 20f
cwtb4 TB_NWN VSS 20f
cwtb5 TB_VOUT VSS 20f
.ends gisbulkrect
