* Triangle carrier
.subckt carrier tri ibias_car ibias_cmp cal vhi vmid vlo vdd vss
xcore tri vth dir cal ibias_car vhi vmid vlo vdd vss carrier_core
xcomparator tri vth dir ibias_cmp vdd vss comparator
.ends carrier
