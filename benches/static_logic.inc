* static logic levels from dvdd through 1 kOhm; code 4 is mid code
.param en=1 sh=0 t2=1 t1=0 t0=0
vlen len 0 {en*dvdd}
vlsh lsh 0 {sh*dvdd}
vlt2 lt2 0 {t2*dvdd}
vlt1 lt1 0 {t1*dvdd}
vlt0 lt0 0 {t0*dvdd}
rlen len bias_en 1k
rlsh lsh short 1k
rlt2 lt2 trim2 1k
rlt1 lt1 trim1 1k
rlt0 lt0 trim0 1k
