* TRIM TABLE
* Code held for each passive corner, as the trim search finds it at 27 C and 3.3 V.
* The sheet resistance of rppd tells the corners apart (234, 260 and 286 ohm).
.param table_code = {rsh_rppd > 273 ? 4 : (rsh_rppd < 247 ? 13 : 8)}

* A row may force another code with code_override.
.param code_override = -1
.param code = {code_override < 0 ? table_code : code_override}
