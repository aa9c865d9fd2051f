.. written by tools/block_table.py from the reports of block/report.tcl,
   make block-table on 8285ea8

============================  ============  =========
Figure                        ocring cells  kit cells
============================  ============  =========
instances, CORE               84            79
instances, CORE_SPACER        56            270
instances, CORE_WELLTAP       20            0
cell area without fill (um2)  4077.2        1447.9
core area (um2)               4515.8        4318.3
utilisation without fill      90.3 %        33.5 %
wire length (um)              2692          1513
worst setup slack, tt (ns)    0.000         0.000
worst setup slack, ss (ns)    0.000         0.000
worst hold slack, tt (ns)     0.346         0.208
worst hold slack, ss (ns)     0.287         0.329
power, tt (uW)                214.4         247.5
============================  ============  =========
