* MTJ bench model card
* 70 uA low to high: half the set current at 1.08 V, slow corner
* 40 uA high to low: each clear passes one weak select device
* 3 ns: twice the longest window, under a third of the 10 ns write pulse
.model mtj_bench mtj r_low=2k r_high=4k i_crit_up=70u i_crit_down=40u t_switch=3n t_decay=0.2n
