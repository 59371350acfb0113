mekta cell read current, one replica cell per bitline
.include ../spice/bitcell_half.spice
.include ../spice/replica_cell.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* each cell reads from vdd through its own ammeter, wordline on
vbl0 vdd bl0 0
xcell0 bl0 vdd vdd vdd vss replica_cell
vbl1 vdd bl1 0
xcell1 bl1 vdd vdd vdd vss replica_cell
vbl2 vdd bl2 0
xcell2 bl2 vdd vdd vdd vss replica_cell
vbl3 vdd bl3 0
xcell3 bl3 vdd vdd vdd vss replica_cell
vbl4 vdd bl4 0
xcell4 bl4 vdd vdd vdd vss replica_cell
vbl5 vdd bl5 0
xcell5 bl5 vdd vdd vdd vss replica_cell
vbl6 vdd bl6 0
xcell6 bl6 vdd vdd vdd vss replica_cell
vbl7 vdd bl7 0
xcell7 bl7 vdd vdd vdd vss replica_cell
vbl8 vdd bl8 0
xcell8 bl8 vdd vdd vdd vss replica_cell
vbl9 vdd bl9 0
xcell9 bl9 vdd vdd vdd vss replica_cell
vbl10 vdd bl10 0
xcell10 bl10 vdd vdd vdd vss replica_cell
vbl11 vdd bl11 0
xcell11 bl11 vdd vdd vdd vss replica_cell
vbl12 vdd bl12 0
xcell12 bl12 vdd vdd vdd vss replica_cell
vbl13 vdd bl13 0
xcell13 bl13 vdd vdd vdd vss replica_cell
vbl14 vdd bl14 0
xcell14 bl14 vdd vdd vdd vss replica_cell
vbl15 vdd bl15 0
xcell15 bl15 vdd vdd vdd vss replica_cell
vbl16 vdd bl16 0
xcell16 bl16 vdd vdd vdd vss replica_cell
vbl17 vdd bl17 0
xcell17 bl17 vdd vdd vdd vss replica_cell
vbl18 vdd bl18 0
xcell18 bl18 vdd vdd vdd vss replica_cell
vbl19 vdd bl19 0
xcell19 bl19 vdd vdd vdd vss replica_cell
vbl20 vdd bl20 0
xcell20 bl20 vdd vdd vdd vss replica_cell
vbl21 vdd bl21 0
xcell21 bl21 vdd vdd vdd vss replica_cell
vbl22 vdd bl22 0
xcell22 bl22 vdd vdd vdd vss replica_cell
vbl23 vdd bl23 0
xcell23 bl23 vdd vdd vdd vss replica_cell
vbl24 vdd bl24 0
xcell24 bl24 vdd vdd vdd vss replica_cell
vbl25 vdd bl25 0
xcell25 bl25 vdd vdd vdd vss replica_cell
vbl26 vdd bl26 0
xcell26 bl26 vdd vdd vdd vss replica_cell
vbl27 vdd bl27 0
xcell27 bl27 vdd vdd vdd vss replica_cell
vbl28 vdd bl28 0
xcell28 bl28 vdd vdd vdd vss replica_cell
vbl29 vdd bl29 0
xcell29 bl29 vdd vdd vdd vss replica_cell
vbl30 vdd bl30 0
xcell30 bl30 vdd vdd vdd vss replica_cell
vbl31 vdd bl31 0
xcell31 bl31 vdd vdd vdd vss replica_cell
vbl32 vdd bl32 0
xcell32 bl32 vdd vdd vdd vss replica_cell
vbl33 vdd bl33 0
xcell33 bl33 vdd vdd vdd vss replica_cell
vbl34 vdd bl34 0
xcell34 bl34 vdd vdd vdd vss replica_cell
vbl35 vdd bl35 0
xcell35 bl35 vdd vdd vdd vss replica_cell
vbl36 vdd bl36 0
xcell36 bl36 vdd vdd vdd vss replica_cell
vbl37 vdd bl37 0
xcell37 bl37 vdd vdd vdd vss replica_cell
vbl38 vdd bl38 0
xcell38 bl38 vdd vdd vdd vss replica_cell
vbl39 vdd bl39 0
xcell39 bl39 vdd vdd vdd vss replica_cell
vbl40 vdd bl40 0
xcell40 bl40 vdd vdd vdd vss replica_cell
vbl41 vdd bl41 0
xcell41 bl41 vdd vdd vdd vss replica_cell
vbl42 vdd bl42 0
xcell42 bl42 vdd vdd vdd vss replica_cell
vbl43 vdd bl43 0
xcell43 bl43 vdd vdd vdd vss replica_cell
vbl44 vdd bl44 0
xcell44 bl44 vdd vdd vdd vss replica_cell
vbl45 vdd bl45 0
xcell45 bl45 vdd vdd vdd vss replica_cell
vbl46 vdd bl46 0
xcell46 bl46 vdd vdd vdd vss replica_cell
vbl47 vdd bl47 0
xcell47 bl47 vdd vdd vdd vss replica_cell
vbl48 vdd bl48 0
xcell48 bl48 vdd vdd vdd vss replica_cell
vbl49 vdd bl49 0
xcell49 bl49 vdd vdd vdd vss replica_cell
vbl50 vdd bl50 0
xcell50 bl50 vdd vdd vdd vss replica_cell
vbl51 vdd bl51 0
xcell51 bl51 vdd vdd vdd vss replica_cell
vbl52 vdd bl52 0
xcell52 bl52 vdd vdd vdd vss replica_cell
vbl53 vdd bl53 0
xcell53 bl53 vdd vdd vdd vss replica_cell
vbl54 vdd bl54 0
xcell54 bl54 vdd vdd vdd vss replica_cell
vbl55 vdd bl55 0
xcell55 bl55 vdd vdd vdd vss replica_cell
vbl56 vdd bl56 0
xcell56 bl56 vdd vdd vdd vss replica_cell
vbl57 vdd bl57 0
xcell57 bl57 vdd vdd vdd vss replica_cell
vbl58 vdd bl58 0
xcell58 bl58 vdd vdd vdd vss replica_cell
vbl59 vdd bl59 0
xcell59 bl59 vdd vdd vdd vss replica_cell
vbl60 vdd bl60 0
xcell60 bl60 vdd vdd vdd vss replica_cell
vbl61 vdd bl61 0
xcell61 bl61 vdd vdd vdd vss replica_cell
vbl62 vdd bl62 0
xcell62 bl62 vdd vdd vdd vss replica_cell
vbl63 vdd bl63 0
xcell63 bl63 vdd vdd vdd vss replica_cell

.control
op
let i_cell0 = i(vbl0)
let i_cell1 = i(vbl1)
let i_cell2 = i(vbl2)
let i_cell3 = i(vbl3)
let i_cell4 = i(vbl4)
let i_cell5 = i(vbl5)
let i_cell6 = i(vbl6)
let i_cell7 = i(vbl7)
let i_cell8 = i(vbl8)
let i_cell9 = i(vbl9)
let i_cell10 = i(vbl10)
let i_cell11 = i(vbl11)
let i_cell12 = i(vbl12)
let i_cell13 = i(vbl13)
let i_cell14 = i(vbl14)
let i_cell15 = i(vbl15)
let i_cell16 = i(vbl16)
let i_cell17 = i(vbl17)
let i_cell18 = i(vbl18)
let i_cell19 = i(vbl19)
let i_cell20 = i(vbl20)
let i_cell21 = i(vbl21)
let i_cell22 = i(vbl22)
let i_cell23 = i(vbl23)
let i_cell24 = i(vbl24)
let i_cell25 = i(vbl25)
let i_cell26 = i(vbl26)
let i_cell27 = i(vbl27)
let i_cell28 = i(vbl28)
let i_cell29 = i(vbl29)
let i_cell30 = i(vbl30)
let i_cell31 = i(vbl31)
let i_cell32 = i(vbl32)
let i_cell33 = i(vbl33)
let i_cell34 = i(vbl34)
let i_cell35 = i(vbl35)
let i_cell36 = i(vbl36)
let i_cell37 = i(vbl37)
let i_cell38 = i(vbl38)
let i_cell39 = i(vbl39)
let i_cell40 = i(vbl40)
let i_cell41 = i(vbl41)
let i_cell42 = i(vbl42)
let i_cell43 = i(vbl43)
let i_cell44 = i(vbl44)
let i_cell45 = i(vbl45)
let i_cell46 = i(vbl46)
let i_cell47 = i(vbl47)
let i_cell48 = i(vbl48)
let i_cell49 = i(vbl49)
let i_cell50 = i(vbl50)
let i_cell51 = i(vbl51)
let i_cell52 = i(vbl52)
let i_cell53 = i(vbl53)
let i_cell54 = i(vbl54)
let i_cell55 = i(vbl55)
let i_cell56 = i(vbl56)
let i_cell57 = i(vbl57)
let i_cell58 = i(vbl58)
let i_cell59 = i(vbl59)
let i_cell60 = i(vbl60)
let i_cell61 = i(vbl61)
let i_cell62 = i(vbl62)
let i_cell63 = i(vbl63)
print i_cell0 i_cell1 i_cell2 i_cell3 i_cell4 i_cell5 i_cell6 i_cell7 i_cell8 i_cell9 i_cell10 i_cell11 i_cell12 i_cell13 i_cell14 i_cell15 i_cell16 i_cell17 i_cell18 i_cell19 i_cell20 i_cell21 i_cell22 i_cell23 i_cell24 i_cell25 i_cell26 i_cell27 i_cell28 i_cell29 i_cell30 i_cell31 i_cell32 i_cell33 i_cell34 i_cell35 i_cell36 i_cell37 i_cell38 i_cell39 i_cell40 i_cell41 i_cell42 i_cell43 i_cell44 i_cell45 i_cell46 i_cell47 i_cell48 i_cell49 i_cell50 i_cell51 i_cell52 i_cell53 i_cell54 i_cell55 i_cell56 i_cell57 i_cell58 i_cell59 i_cell60 i_cell61 i_cell62 i_cell63
.endc
.end
