* HIPRIM reference current at the IBIAS pin
.param ib=10u
