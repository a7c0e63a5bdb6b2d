* out - vref at the amplify-phase operating point, in mV, beyond which a bench run is void
.csparam offset_limit_mv=50
