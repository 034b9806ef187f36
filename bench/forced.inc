* ------------------------------------------------------------------------------
* forced.inc    trim code and cal held by bench sources
* ------------------------------------------------------------------------------

* Mid-scale code 32 in operation; control sections alter these.
vtrim0     trim0        0            0
vtrim1     trim1        0            0
vtrim2     trim2        0            0
vtrim3     trim3        0            0
vtrim4     trim4        0            0
vtrim5     trim5        0            {vdd}
vcal_pin   cal          0            0
