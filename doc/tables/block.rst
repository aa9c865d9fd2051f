.. written by tools/block_table.py from the reports of block/report.tcl,
   make block-table on 5457f79

============================  ============  =========
Figure                        ocring cells  kit cells
============================  ============  =========
instances, CORE               53            59
instances, CORE_SPACER        147           287
instances, CORE_WELLTAP       20            0
cell area without fill (um2)  2906.3        1141.3
core area (um2)               4515.8        4318.3
utilisation without fill      64.4 %        26.4 %
wire length (um)              1162          1024
worst setup slack, tt (ns)    0.000         0.000
worst setup slack, ss (ns)    0.000         0.000
worst hold slack, tt (ns)     -0.361        -0.142
worst hold slack, ss (ns)     -0.608        -0.223
power, tt (uW)                144.1         184.7
============================  ============  =========
