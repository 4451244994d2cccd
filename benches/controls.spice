* Fixed trim controls for pr_reg

* hold code 16 and normal mode through a gate-like driver
vtrim4 trim4_src 0 {vdd}
vtrim0 trim_low  0 0
rtrim4 trim4_src TRIM4 1k
rtrim3 trim_low  TRIM3 1k
rtrim2 trim_low  TRIM2 1k
rtrim1 trim_low  TRIM1 1k
rtrim0 trim_low  TRIM0 1k
rmode  trim_low  TRIM_MODE 1k
req    trim_low  EQ 1k
rclk   trim_low  CLK 1k

* load the logic-side outputs
ccmp   CMP   0 5f
cpgood PGOOD 0 5f
