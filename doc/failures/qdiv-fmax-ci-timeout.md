# Divider fmax bench times out in CI

## Symptom
In the first CI run with the two configurations side by side, `signoff run signoff/qpll_qdiv.toml` ended SIGNOFF FAIL: at tt the qdiv_fmax run had not finished after its 15 minutes, and slow and fast gave no value either. On an idle machine the same bench had taken 3 to 5.2 minutes.

## Cause
The bench stepped the clock from 4.0 GHz in 100 MHz steps up to the first failure, which is 37 to 44 transient runs at 7.5 to 8.3 GHz. Beside the main configuration the machine ran at a load of about 25 on eight cores, so each run took about three times as long.

## Fix
The bench keeps 100 MHz steps over the band span up to 5.2 GHz, steps by 400 MHz above it, and goes back over the last interval in 100 MHz steps after the first coarse failure. It gave the same 7.5, 6.2 and 8.3 GHz at tt, slow and fast in 2.2 to 2.8 minutes on an idle machine, and the bench has 30 minutes. In the next CI run the spec check of the divider's configuration took 675 s beside the main one and passed.
