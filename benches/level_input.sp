* ============================================================================
* level_input.sp: 33 DC input levels, one a cycle
* ============================================================================

* Level k (0 to 32) is (k - 15.75) x 50 mV differential, a quarter step off
* each threshold. It is sampled in phase 1 of cycle 16 + k, after the
* start-up at slow, and changes 5 ns into phase 2.
vinp inps 0 pwl(
+ 0 {vdd/2+0.025*(0-15.75)} 1655n {vdd/2+0.025*(0-15.75)} 1656n {vdd/2+0.025*(1-15.75)} 1755n {vdd/2+0.025*(1-15.75)} 1756n {vdd/2+0.025*(2-15.75)}
+ 1855n {vdd/2+0.025*(2-15.75)} 1856n {vdd/2+0.025*(3-15.75)} 1955n {vdd/2+0.025*(3-15.75)} 1956n {vdd/2+0.025*(4-15.75)} 2055n {vdd/2+0.025*(4-15.75)} 2056n {vdd/2+0.025*(5-15.75)}
+ 2155n {vdd/2+0.025*(5-15.75)} 2156n {vdd/2+0.025*(6-15.75)} 2255n {vdd/2+0.025*(6-15.75)} 2256n {vdd/2+0.025*(7-15.75)} 2355n {vdd/2+0.025*(7-15.75)} 2356n {vdd/2+0.025*(8-15.75)}
+ 2455n {vdd/2+0.025*(8-15.75)} 2456n {vdd/2+0.025*(9-15.75)} 2555n {vdd/2+0.025*(9-15.75)} 2556n {vdd/2+0.025*(10-15.75)} 2655n {vdd/2+0.025*(10-15.75)} 2656n {vdd/2+0.025*(11-15.75)}
+ 2755n {vdd/2+0.025*(11-15.75)} 2756n {vdd/2+0.025*(12-15.75)} 2855n {vdd/2+0.025*(12-15.75)} 2856n {vdd/2+0.025*(13-15.75)} 2955n {vdd/2+0.025*(13-15.75)} 2956n {vdd/2+0.025*(14-15.75)}
+ 3055n {vdd/2+0.025*(14-15.75)} 3056n {vdd/2+0.025*(15-15.75)} 3155n {vdd/2+0.025*(15-15.75)} 3156n {vdd/2+0.025*(16-15.75)} 3255n {vdd/2+0.025*(16-15.75)} 3256n {vdd/2+0.025*(17-15.75)}
+ 3355n {vdd/2+0.025*(17-15.75)} 3356n {vdd/2+0.025*(18-15.75)} 3455n {vdd/2+0.025*(18-15.75)} 3456n {vdd/2+0.025*(19-15.75)} 3555n {vdd/2+0.025*(19-15.75)} 3556n {vdd/2+0.025*(20-15.75)}
+ 3655n {vdd/2+0.025*(20-15.75)} 3656n {vdd/2+0.025*(21-15.75)} 3755n {vdd/2+0.025*(21-15.75)} 3756n {vdd/2+0.025*(22-15.75)} 3855n {vdd/2+0.025*(22-15.75)} 3856n {vdd/2+0.025*(23-15.75)}
+ 3955n {vdd/2+0.025*(23-15.75)} 3956n {vdd/2+0.025*(24-15.75)} 4055n {vdd/2+0.025*(24-15.75)} 4056n {vdd/2+0.025*(25-15.75)} 4155n {vdd/2+0.025*(25-15.75)} 4156n {vdd/2+0.025*(26-15.75)}
+ 4255n {vdd/2+0.025*(26-15.75)} 4256n {vdd/2+0.025*(27-15.75)} 4355n {vdd/2+0.025*(27-15.75)} 4356n {vdd/2+0.025*(28-15.75)} 4455n {vdd/2+0.025*(28-15.75)} 4456n {vdd/2+0.025*(29-15.75)}
+ 4555n {vdd/2+0.025*(29-15.75)} 4556n {vdd/2+0.025*(30-15.75)} 4655n {vdd/2+0.025*(30-15.75)} 4656n {vdd/2+0.025*(31-15.75)} 4755n {vdd/2+0.025*(31-15.75)} 4756n {vdd/2+0.025*(32-15.75)}
+ )
vinn inns 0 pwl(
+ 0 {vdd/2-0.025*(0-15.75)} 1655n {vdd/2-0.025*(0-15.75)} 1656n {vdd/2-0.025*(1-15.75)} 1755n {vdd/2-0.025*(1-15.75)} 1756n {vdd/2-0.025*(2-15.75)}
+ 1855n {vdd/2-0.025*(2-15.75)} 1856n {vdd/2-0.025*(3-15.75)} 1955n {vdd/2-0.025*(3-15.75)} 1956n {vdd/2-0.025*(4-15.75)} 2055n {vdd/2-0.025*(4-15.75)} 2056n {vdd/2-0.025*(5-15.75)}
+ 2155n {vdd/2-0.025*(5-15.75)} 2156n {vdd/2-0.025*(6-15.75)} 2255n {vdd/2-0.025*(6-15.75)} 2256n {vdd/2-0.025*(7-15.75)} 2355n {vdd/2-0.025*(7-15.75)} 2356n {vdd/2-0.025*(8-15.75)}
+ 2455n {vdd/2-0.025*(8-15.75)} 2456n {vdd/2-0.025*(9-15.75)} 2555n {vdd/2-0.025*(9-15.75)} 2556n {vdd/2-0.025*(10-15.75)} 2655n {vdd/2-0.025*(10-15.75)} 2656n {vdd/2-0.025*(11-15.75)}
+ 2755n {vdd/2-0.025*(11-15.75)} 2756n {vdd/2-0.025*(12-15.75)} 2855n {vdd/2-0.025*(12-15.75)} 2856n {vdd/2-0.025*(13-15.75)} 2955n {vdd/2-0.025*(13-15.75)} 2956n {vdd/2-0.025*(14-15.75)}
+ 3055n {vdd/2-0.025*(14-15.75)} 3056n {vdd/2-0.025*(15-15.75)} 3155n {vdd/2-0.025*(15-15.75)} 3156n {vdd/2-0.025*(16-15.75)} 3255n {vdd/2-0.025*(16-15.75)} 3256n {vdd/2-0.025*(17-15.75)}
+ 3355n {vdd/2-0.025*(17-15.75)} 3356n {vdd/2-0.025*(18-15.75)} 3455n {vdd/2-0.025*(18-15.75)} 3456n {vdd/2-0.025*(19-15.75)} 3555n {vdd/2-0.025*(19-15.75)} 3556n {vdd/2-0.025*(20-15.75)}
+ 3655n {vdd/2-0.025*(20-15.75)} 3656n {vdd/2-0.025*(21-15.75)} 3755n {vdd/2-0.025*(21-15.75)} 3756n {vdd/2-0.025*(22-15.75)} 3855n {vdd/2-0.025*(22-15.75)} 3856n {vdd/2-0.025*(23-15.75)}
+ 3955n {vdd/2-0.025*(23-15.75)} 3956n {vdd/2-0.025*(24-15.75)} 4055n {vdd/2-0.025*(24-15.75)} 4056n {vdd/2-0.025*(25-15.75)} 4155n {vdd/2-0.025*(25-15.75)} 4156n {vdd/2-0.025*(26-15.75)}
+ 4255n {vdd/2-0.025*(26-15.75)} 4256n {vdd/2-0.025*(27-15.75)} 4355n {vdd/2-0.025*(27-15.75)} 4356n {vdd/2-0.025*(28-15.75)} 4455n {vdd/2-0.025*(28-15.75)} 4456n {vdd/2-0.025*(29-15.75)}
+ 4555n {vdd/2-0.025*(29-15.75)} 4556n {vdd/2-0.025*(30-15.75)} 4655n {vdd/2-0.025*(30-15.75)} 4656n {vdd/2-0.025*(31-15.75)} 4755n {vdd/2-0.025*(31-15.75)} 4756n {vdd/2-0.025*(32-15.75)}
+ )
rinp inps vinp 100
rinn inns vinn 100
