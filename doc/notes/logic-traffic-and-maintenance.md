# Logic: traffic reads saw training reads, and requests turned maintenance off

The first re-trim run (`retrim_traffic`) reported no re-trim at all and then thousands of PRBS errors.

## Causes and fixes

The maintenance enable sat in the control register beside the request pulses, so every traffic request
cleared it. It moved to bit 31 of the interval register.

Every received word went to rd_data with rd_valid, training and maintenance reads included, so the words of
a re-centring landed in the middle of the traffic being checked. rd_valid now marks only words of traffic
trains: a flag per read train in flight, kept in issue order, says which trains are traffic
(`rtl/dapod_top.sv`). The bench also compares each traffic word with the bits the DRAM model sent for that
burst, so a re-centring's PRBS reads between two traffic trains no longer shift its expectation.
