.. written by tools/block_table.py from the reports of block/report.tcl,
   make block-table on c31cb0b

============================  ============  =========
Figure                        ocring cells  kit cells
============================  ============  =========
instances, CORE               73            79
instances, CORE_SPACER        82            270
instances, CORE_WELLTAP       20            0
cell area without fill (um2)  3757.8        1447.9
core area (um2)               4515.8        4318.3
utilisation without fill      83.2 %        33.5 %
wire length (um)              2128          1513
worst setup slack, tt (ns)    0.000         0.000
worst setup slack, ss (ns)    0.000         0.000
worst hold slack, tt (ns)     0.274         0.208
worst hold slack, ss (ns)     0.304         0.329
power, tt (uW)                209.2         247.5
============================  ============  =========
