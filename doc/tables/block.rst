.. written by tools/block_table.py from the reports of block/report.tcl,
   make block-table on 0411d87

============================  ============  =========
Figure                        ocring cells  kit cells
============================  ============  =========
instances, CORE               58            61
instances, CORE_SPACER        140           292
instances, CORE_WELLTAP       20            0
cell area without fill (um2)  2999.8        1146.7
core area (um2)               4515.8        4318.3
utilisation without fill      66.4 %        26.6 %
wire length (um)              1364          1059
worst setup slack, tt (ns)    0.000         0.000
worst setup slack, ss (ns)    0.000         0.000
worst hold slack, tt (ns)     0.266         0.209
worst hold slack, ss (ns)     0.427         0.328
power, tt (uW)                156.1         191.3
============================  ============  =========
