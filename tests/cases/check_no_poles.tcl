# ---------------------------------------------------------------------------
# check_no_poles.tcl  SKY130 sizing whose schematic set has no poles
# ---------------------------------------------------------------------------
# A copy of designs/miller_sky130.tcl of commit 9272895 with p1_mhz and p2_mhz taken
# out of the schematic set at tt.

set design {
    name      miller_sky130
    kit       sky130
    topology  miller
    first     plain
    vcm       0.905
    ibias     1e-05
    devices {
        pair   {w 150    l 1     nf 30}
        load   {w 180    l 0.5   nf 18}
        tail   {w 130    l 1     nf 26}
        bias   {w 5      l 1     nf 1}
        second {w 800    l 0.5   nf 80}
        sink   {w 300    l 1     nf 60}
    }
    cc  {w 17.545 l 17.545 count 4}
    rz  {w 2.85 l 2.355}

    choice {pairgmid 17 pairl 1 loadgmid 14 loadl 0.5 tailunits 26 secondl 0.5 secondunits 60}
    ceiling_db {{tt 70.93} {slow_hot 70.08} {slow_cold 71.2} {fast_cold 71.06} {sf_cold 70.87} {fs_cold 70.72} {sf_hot 69.73} {fs_hot 69.57} {sf_hot_high 70.36} {fs_hot_high 70.19} {fast_hot 69.23} {slow_hot_low_rc 70.08} {fast_cold_high_rc 71.06}}
    window {
        tt         {0.821 1.319}
        slow_hot   {0.831 1.150}
        slow_cold  {0.829 1.057}
        fast_cold  {0.799 1.470}
        sf_cold    {0.792 0.971}
        fs_cold    {0.830 1.138}
        sf_hot     {0.785 1.070}
        fs_hot     {0.840 1.230}
        sf_hot_high {0.783 1.469}
        fs_hot_high {0.838 1.614}
        fast_hot   {0.795 1.150}
        slow_hot_low_rc {0.831 1.150}
        fast_cold_high_rc {0.799 1.470}
    }
    predicted {
        tt         {gain_db 67.46 ugf_mhz 136.4 gain100 1.296 pm_deg {0.9p 87.21 6.3p 71.98} crossover_mhz {0.9p 70.83 6.3p 109.6} beta {0.9p 0.5217 6.3p 0.8858} noise_nv 8.648 output_nv {resistors 31.84 opamp 23.32 total 39.46} idd_ma 0.8639}
        slow_hot   {gain_db 65.54 ugf_mhz 113.6 gain100 1.1 pm_deg {0.9p 90.21 6.3p 77.07} crossover_mhz {0.9p 60.46 6.3p 91.85} beta {0.9p 0.554 6.3p 0.8983} noise_nv 9.568 output_nv {resistors 28.9 opamp 20.85 total 35.64} idd_ma 0.864}
        slow_cold  {gain_db 66.67 ugf_mhz 179.4 gain100 1.417 pm_deg {0.9p 93.06 6.3p 78.64} crossover_mhz {0.9p 78.47 6.3p 131.9} beta {0.9p 0.5391 6.3p 0.8921} noise_nv 7.644 output_nv {resistors 24.11 opamp 17.55 total 29.82} idd_ma 0.8566}
        fast_cold  {gain_db 69.05 ugf_mhz 169.9 gain100 1.608 pm_deg {0.9p 84.98 6.3p 67.47} crossover_mhz {0.9p 84.4 6.3p 134.6} beta {0.9p 0.4835 6.3p 0.8695} noise_nv 7.706 output_nv {resistors 34.46 opamp 26.96 total 43.75} idd_ma 0.8622}
        sf_cold    {gain_db 64.16 ugf_mhz 170.1 gain100 1.492 pm_deg {0.9p 88.66 6.3p 72.87} crossover_mhz {0.9p 79.11 6.3p 130.1} beta {0.9p 0.5067 6.3p 0.8792} noise_nv 7.485 output_nv {resistors 28.5 opamp 20.75 total 35.26} idd_ma 0.8639}
        fs_cold    {gain_db 67.44 ugf_mhz 166.5 gain100 1.472 pm_deg {0.9p 88.98 6.3p 73.86} crossover_mhz {0.9p 79.47 6.3p 128.6} beta {0.9p 0.5123 6.3p 0.8816} noise_nv 7.684 output_nv {resistors 28.5 opamp 21.28 total 35.57} idd_ma 0.8546}
        sf_hot     {gain_db 64.56 ugf_mhz 118.4 gain100 1.16 pm_deg {0.9p 86.49 6.3p 70.84} crossover_mhz {0.9p 63.35 6.3p 96.25} beta {0.9p 0.5251 6.3p 0.8875} noise_nv 9.439 output_nv {resistors 34.17 opamp 24.72 total 42.17} idd_ma 0.8698}
        fs_hot     {gain_db 65.61 ugf_mhz 115.5 gain100 1.136 pm_deg {0.9p 87 6.3p 71.45} crossover_mhz {0.9p 61.83 6.3p 93.86} beta {0.9p 0.5256 6.3p 0.8878} noise_nv 9.594 output_nv {resistors 34.15 opamp 25.11 total 42.39} idd_ma 0.8625}
        sf_hot_high {gain_db 67.02 ugf_mhz 119.9 gain100 1.173 pm_deg {0.9p 86.45 6.3p 71.02} crossover_mhz {0.9p 64.62 6.3p 97.73} beta {0.9p 0.5273 6.3p 0.8883} noise_nv 9.515 output_nv {resistors 34.18 opamp 24.93 total 42.3} idd_ma 0.8699}
        fs_hot_high {gain_db 67.12 ugf_mhz 116.6 gain100 1.144 pm_deg {0.9p 87.05 6.3p 71.61} crossover_mhz {0.9p 62.5 6.3p 94.79} beta {0.9p 0.5267 6.3p 0.8882} noise_nv 9.639 output_nv {resistors 34.16 opamp 25.24 total 42.47} idd_ma 0.8627}
        fast_hot   {gain_db 64.99 ugf_mhz 123.1 gain100 1.23 pm_deg {0.9p 83.84 6.3p 64.9} crossover_mhz {0.9p 65.32 6.3p 100} beta {0.9p 0.4945 6.3p 0.8754} noise_nv 9.464 output_nv {resistors 41.25 opamp 31.18 total 51.71} idd_ma 0.8686}
        slow_hot_low_rc {gain_db 65.54 ugf_mhz 120.3 gain100 1.204 pm_deg {0.9p 84 6.3p 64.57} crossover_mhz {0.9p 63.75 6.3p 97.47} beta {0.9p 0.4946 6.3p 0.8757} noise_nv 9.565 output_nv {resistors 41.53 opamp 31.92 total 52.38} idd_ma 0.864}
        fast_cold_high_rc {gain_db 69.05 ugf_mhz 195.5 gain100 1.467 pm_deg {0.9p 93.43 6.3p 78.53} crossover_mhz {0.9p 83.57 6.3p 142.3} beta {0.9p 0.5417 6.3p 0.893} noise_nv 7.708 output_nv {resistors 23.94 opamp 17.5 total 29.66} idd_ma 0.8622}
    }
    schematic {
        tt         {gain_db 67.46 ugf_mhz 149.4 gain100 1.373 pm_deg {0.9p 89.39 6.3p 76.01} crossover_mhz {0.9p 77.77 6.3p 118.8} beta {0.9p 0.5224 6.3p 0.8859} noise_nv 8.647 output_nv {resistors 31.87 opamp 23.32 total 39.49} idd_ma 0.8639}
        slow_hot   {gain_db 65.54 ugf_mhz 123.6 gain100 1.163 p1_mhz 0.05259 p2_mhz 271.2 pm_deg {0.9p 92.4 6.3p 80.96} crossover_mhz {0.9p 66.27 6.3p 99.42} beta {0.9p 0.5547 6.3p 0.8983} noise_nv 9.566 output_nv {resistors 28.93 opamp 20.84 total 35.66} idd_ma 0.864}
        slow_cold  {gain_db 66.67 ugf_mhz 202.9 gain100 1.479 p1_mhz 0.0578 p2_mhz 332.5 pm_deg {0.9p 95.34 6.3p 82.69} crossover_mhz {0.9p 86.09 6.3p 143.6} beta {0.9p 0.5396 6.3p 0.8921} noise_nv 7.643 output_nv {resistors 24.13 opamp 17.55 total 29.84} idd_ma 0.8566}
        fast_cold  {gain_db 69.05 ugf_mhz 187.3 gain100 1.703 p1_mhz 0.05744 p2_mhz 305.4 pm_deg {0.9p 87.07 6.3p 71.52} crossover_mhz {0.9p 92.85 6.3p 146.2} beta {0.9p 0.4843 6.3p 0.8695} noise_nv 7.706 output_nv {resistors 34.49 opamp 26.97 total 43.79} idd_ma 0.8622}
        sf_cold    {gain_db 64.16 ugf_mhz 188.6 gain100 1.57 p1_mhz 0.08805 p2_mhz 319.9 pm_deg {0.9p 90.76 6.3p 76.81} crossover_mhz {0.9p 86.71 6.3p 141.2} beta {0.9p 0.5072 6.3p 0.8793} noise_nv 7.484 output_nv {resistors 28.53 opamp 20.75 total 35.28} idd_ma 0.8639}
        fs_cold    {gain_db 67.44 ugf_mhz 183.9 gain100 1.548 p1_mhz 0.05949 p2_mhz 321.3 pm_deg {0.9p 91.15 6.3p 77.87} crossover_mhz {0.9p 87.18 6.3p 139.5} beta {0.9p 0.5129 6.3p 0.8816} noise_nv 7.683 output_nv {resistors 28.53 opamp 21.28 total 35.59} idd_ma 0.8546}
        sf_hot     {gain_db 64.56 ugf_mhz 129.2 gain100 1.236 p1_mhz 0.06723 p2_mhz 254.8 pm_deg {0.9p 88.58 6.3p 74.76} crossover_mhz {0.9p 69.56 6.3p 104.3} beta {0.9p 0.526 6.3p 0.8875} noise_nv 9.438 output_nv {resistors 34.2 opamp 24.73 total 42.21} idd_ma 0.8698}
        fs_hot     {gain_db 65.61 ugf_mhz 125.7 gain100 1.21 p1_mhz 0.05832 p2_mhz 252.3 pm_deg {0.9p 89.06 6.3p 75.32} crossover_mhz {0.9p 67.83 6.3p 101.6} beta {0.9p 0.5266 6.3p 0.8879} noise_nv 9.592 output_nv {resistors 34.19 opamp 25.12 total 42.42} idd_ma 0.8625}
        sf_hot_high {gain_db 67.02 ugf_mhz 130.9 gain100 1.249 p1_mhz 0.05114 p2_mhz 260 pm_deg {0.9p 88.63 6.3p 75.02} crossover_mhz {0.9p 70.95 6.3p 106} beta {0.9p 0.5282 6.3p 0.8884} noise_nv 9.514 output_nv {resistors 34.22 opamp 24.93 total 42.34} idd_ma 0.8699}
        fs_hot_high {gain_db 67.12 ugf_mhz 127 gain100 1.219 p1_mhz 0.04929 p2_mhz 256.3 pm_deg {0.9p 89.14 6.3p 75.55} crossover_mhz {0.9p 68.63 6.3p 102.6} beta {0.9p 0.5277 6.3p 0.8883} noise_nv 9.638 output_nv {resistors 34.2 opamp 25.24 total 42.5} idd_ma 0.8627}
        fast_hot   {gain_db 64.99 ugf_mhz 134.7 gain100 1.322 p1_mhz 0.07231 p2_mhz 223.6 pm_deg {0.9p 85.74 6.3p 68.78} crossover_mhz {0.9p 71.92 6.3p 108.6} beta {0.9p 0.4958 6.3p 0.8755} noise_nv 9.463 output_nv {resistors 41.3 opamp 31.2 total 51.76} idd_ma 0.8686}
        slow_hot_low_rc {gain_db 65.54 ugf_mhz 131.5 gain100 1.296 p1_mhz 0.06644 p2_mhz 213.3 pm_deg {0.9p 85.81 6.3p 68.39} crossover_mhz {0.9p 70.26 6.3p 105.8} beta {0.9p 0.496 6.3p 0.8758} noise_nv 9.564 output_nv {resistors 41.59 opamp 31.94 total 52.44} idd_ma 0.864}
        fast_cold_high_rc {gain_db 69.05 ugf_mhz 225 gain100 1.529 p1_mhz 0.04542 p2_mhz 349.2 pm_deg {0.9p 95.88 6.3p 82.76} crossover_mhz {0.9p 91.85 6.3p 155.7} beta {0.9p 0.5421 6.3p 0.893} noise_nv 7.707 output_nv {resistors 23.96 opamp 17.49 total 29.67} idd_ma 0.8622}
    }
    operating {
        pair    {id 0.000122 gm 0.002174 gds 1.379e-05}
        load    {id 0.0001222 gm 0.001749 gds 1.183e-05}
        tail    {id 0.0002442 gm 0.003419 gds 8.685e-05}
        bias    {id 1e-05 gm 0.0001406 gds 8.158e-07}
        second  {id 0.0006097 gm 0.008511 gds 6.137e-05}
        sink    {id 0.0006097 gm 0.00854 gds 4.346e-05}
    }
    offset_mv 0.807
    skipped   0
    misses {
    }
}
