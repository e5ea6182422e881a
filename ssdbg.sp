* run at ss, 1.14 V, 125 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 125
.param vdd=1.14
.include "/work/main/blocks/naplo_coil.spice"
.include /tmp/naplo_runs/out/corner_ss_hot/spec/output/ss_hot/cells.spice
.param tper=195.3125p
.param tedge=50p
vddg vddg 0 {vdd}
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}
vpd pd 0 0
ibg vddb ibg 50u
ibo vddb ibo 50u
vckp ckps 0 dc 0.6 sin(0.6 0.4 5.12g) ac 0.5
vckn ckns 0 dc 0.6 sin(0.6 -0.4 5.12g) ac 0.5 180
rckp ckps clkp 30
rckn ckns clkn 30
ven ens 0 pwl(0 0  {(10+0.00)*tper} 0 {(10+0.00)*tper+tedge} {vdd}  {(18+0.30)*tper} {vdd} {(18+0.30)*tper+tedge} 0  {(26+0.55)*tper} 0 {(26+0.55)*tper+tedge} {vdd}  {(34+0.80)*tper} {vdd} {(34+0.80)*tper+tedge} 0  {(42+0.15)*tper} 0 {(42+0.15)*tper+tedge} {vdd}  {(50+0.45)*tper} {vdd} {(50+0.45)*tper+tedge} 0  {(58+0.70)*tper} 0 {(58+0.70)*tper+tedge} {vdd}  {(66+0.95)*tper} {vdd} {(66+0.95)*tper+tedge} 0)
ren ens en 200
xgate vddg 0 clkp clkn en go gon ibg pd naplo_gate
xobuf vddo 0 go gon outp outn ibo pd naplo_obuf
cldp outp 0 100f
cldn outn 0 100f
xwirep outp 0 cparasitic c=40f
xwiren outn 0 cparasitic c=40f
.control
tran 0.5p 12.1n 0 2p
linearize
wrdata ssdbg.txt v(en) v(xgate.lsp)-v(xgate.lsn) v(xgate.q1p)-v(xgate.q1n) v(xgate.q2p)-v(xgate.q2n) v(xgate.kp)-v(xgate.kn) v(go)-v(gon) v(outp)-v(outn) v(xgate.t2) v(xgate.ta)
.endc
.param vdd=1.14
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
