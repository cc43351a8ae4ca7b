* quench_fe: test case of docs/datasheet.py (written for the tests)
*   ANODE  SPAD anode pad           VDD   1.8 V rail
*   REL RCH  from the timer
.subckt quench_fe ANODE VDD REL RCH DOUT
.ends quench_fe
