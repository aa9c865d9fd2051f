.. written by tools/block_table.py from the reports of block/report.tcl,
   make block-table on 35b4453

============================  ============  =========
Figure                        ocring cells  kit cells
============================  ============  =========
instances, CORE               41            49
instances, CORE_SPACER        203           303
instances, CORE_WELLTAP       20            0
cell area without fill (um2)  2222.4        889.1
core area (um2)               4515.8        4318.3
utilisation without fill      49.2 %        20.6 %
wire length (um)              925           899
worst setup slack, tt (ns)    0.850         0.979
worst setup slack, ss (ns)    0.470         0.695
worst hold slack, tt (ns)     0.287         0.202
worst hold slack, ss (ns)     0.462         0.317
power, tt (uW)                153.2         206.6
============================  ============  =========
