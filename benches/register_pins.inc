* Ganlet trim register pins in a bench: trim_we and trim_code held low through 1 kOhm, as a
* tester's drivers; the trim bench alters the PWL sources to write a code. rst_n is each bench's own.
vtrim_we trim_we_drive 0 pwl(0 0 1 0)
vtrim_code0 trim_code0_drive 0 pwl(0 0 1 0)
vtrim_code1 trim_code1_drive 0 pwl(0 0 1 0)
vtrim_code2 trim_code2_drive 0 pwl(0 0 1 0)
vtrim_code3 trim_code3_drive 0 pwl(0 0 1 0)
vtrim_code4 trim_code4_drive 0 pwl(0 0 1 0)
vtrim_code5 trim_code5_drive 0 pwl(0 0 1 0)
rtrim_we trim_we_drive trim_we 1k
rtrim_code0 trim_code0_drive trim_code0 1k
rtrim_code1 trim_code1_drive trim_code1 1k
rtrim_code2 trim_code2_drive trim_code2 1k
rtrim_code3 trim_code3_drive trim_code3 1k
rtrim_code4 trim_code4_drive trim_code4 1k
rtrim_code5 trim_code5_drive trim_code5 1k
