* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref_source vdd iref dc 10u
