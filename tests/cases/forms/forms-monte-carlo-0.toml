# ngspice's currents in A for the deck of this name in tests/forms.rs, written by
# `READINGS=write cargo test --release --locked --test forms`.
deck = "8aa3166ff7d060af"

[currents]
m1_merged = [8.399223265582734e-4, 8.145838945608774e-4, 7.647417101714071e-4, 7.868232562267263e-4, 7.64432142791982e-4, 7.495675659713319e-4, 7.913867152500309e-4, 7.88093014833624e-4, 7.944533410723098e-4, 8.274772346206771e-4, 8.228625434394121e-4, 7.956690713177561e-4, 7.930261532924643e-4, 8.149353218310229e-4, 8.09543541943486e-4, 7.965846614256256e-4, 8.274908726950414e-4, 7.762063984135259e-4, 7.693958361985886e-4, 8.370793280630118e-4, 7.941081382634718e-4, 7.784478111610982e-4, 8.514823679780237e-4, 8.034635845133309e-4, 7.822940484282781e-4, 7.984797275739919e-4, 8.102398463229465e-4, 7.94866370534747e-4, 7.958221579700553e-4, 8.211034278613749e-4, 7.860177197167584e-4, 8.077852647937755e-4, 7.991648859540512e-4, 7.904942676595916e-4, 7.776311373846878e-4, 7.751169926583923e-4, 7.755919107121367e-4, 7.984720930102052e-4, 8.233175522072145e-4, 8.234033789711326e-4, 8.156851012999511e-4, 7.951577928831943e-4, 7.902222709335327e-4, 7.84901274517108e-4, 8.141044339033121e-4, 7.666935529349328e-4, 7.979149606434921e-4, 8.144176409551063e-4, 8.048275553382278e-4, 8.117320121295013e-4]
m1_fingers = [7.881453488829352e-4, 8.114425123190473e-4, 8.569887228560853e-4, 7.816445567648735e-4, 7.785080001810277e-4, 8.010115544131533e-4, 7.91046654922703e-4, 7.745343628039053e-4, 8.064140299806309e-4, 7.803631269760868e-4, 7.735019882041116e-4, 7.985538081634828e-4, 7.971993515743861e-4, 8.03481783297583e-4, 7.815123161937759e-4, 7.978847256899149e-4, 7.908237608840758e-4, 7.911062691808215e-4, 8.110000266391103e-4, 8.010735313195762e-4, 7.821590654193255e-4, 7.934699678584928e-4, 8.076542152150885e-4, 8.278399160955678e-4, 8.395199047159345e-4, 7.8795882181853e-4, 8.081674680507477e-4, 7.782550184128843e-4, 8.117680702888364e-4, 8.110812505269863e-4, 8.022036312480395e-4, 8.000133384568758e-4, 8.038090622332766e-4, 8.079921118513845e-4, 8.334861505092713e-4, 7.909702448826925e-4, 8.093669029739653e-4, 7.72073860525347e-4, 8.307426124883697e-4, 7.987185725465279e-4, 7.867100330434772e-4, 8.054778482591996e-4, 8.30333415237354e-4, 7.820962431123908e-4, 7.987540019660632e-4, 8.184869684321854e-4, 7.690836193917343e-4, 8.28329804587153e-4, 7.911015682074054e-4, 7.978934128824496e-4]
m1_total_width = [7.772548926971712e-4, 7.799683838245752e-4, 8.110753516985258e-4, 8.025077630213484e-4, 7.931711886605408e-4, 7.788777696214333e-4, 8.003709718054086e-4, 7.911619579145657e-4, 7.900302038000573e-4, 8.055333613674609e-4, 7.791289898499976e-4, 8.006610893500077e-4, 7.724347310478774e-4, 7.884233141608465e-4, 7.88843267871403e-4, 8.050063013962661e-4, 8.109811216207019e-4, 7.949941559171891e-4, 8.071664396832046e-4, 7.903187168616099e-4, 8.354911858164393e-4, 7.965157594780337e-4, 8.37415534003072e-4, 7.754537293361285e-4, 7.776566938419716e-4, 7.802626632285314e-4, 8.02438490133589e-4, 7.929221683227183e-4, 8.141092562064245e-4, 8.311396702258e-4, 8.016360767909847e-4, 8.086712366821014e-4, 7.741567914025249e-4, 8.196137158722472e-4, 7.913297716143908e-4, 8.045388880061899e-4, 7.898829812350572e-4, 7.938509325740029e-4, 8.205424687521556e-4, 8.08438215220475e-4, 7.87291956545505e-4, 7.973452279242399e-4, 7.840020165164885e-4, 7.649305874614376e-4, 8.007777700907992e-4, 8.073688955742564e-4, 8.124515345924732e-4, 7.966710297135082e-4, 8.208955628168924e-4, 7.971662611086505e-4]
m3a_merged = [2.500982513139773e-4, 2.475665411711507e-4, 2.495329402466273e-4, 2.449365374477229e-4, 2.561879583603925e-4, 2.499101816694008e-4, 2.542567078128131e-4, 2.537570805051306e-4, 2.483636600949107e-4, 2.504624533612235e-4, 2.481181544105593e-4, 2.533815538330805e-4, 2.456890920559708e-4, 2.474661577199118e-4, 2.512062122094795e-4, 2.47823895738554e-4, 2.489772627754412e-4, 2.516999792482807e-4, 2.441105439571073e-4, 2.605291837494278e-4, 2.458290298359284e-4, 2.394162953974176e-4, 2.621511886795498e-4, 2.480207932542486e-4, 2.515783850130029e-4, 2.517843955895348e-4, 2.580485351752031e-4, 2.498935438546637e-4, 2.479848798652984e-4, 2.498559214069267e-4, 2.496157555584855e-4, 2.503984001848286e-4, 2.536487298820736e-4, 2.521737708035127e-4, 2.545606861073246e-4, 2.50813372190628e-4, 2.548959324501152e-4, 2.513275270254814e-4, 2.414931244615059e-4, 2.481954666676417e-4, 2.494225616910782e-4, 2.522175215845697e-4, 2.504578001827351e-4, 2.479453408652695e-4, 2.385889458348389e-4, 2.474020626038534e-4, 2.508169145767521e-4, 2.585065665355116e-4, 2.536271513817259e-4, 2.539000701498768e-4]
m3a_fingers = [2.574054444963076e-4, 2.495435941732361e-4, 2.54642043739373e-4, 2.468383957482223e-4, 2.558957189850151e-4, 2.465146113095431e-4, 2.492262747354136e-4, 2.472965715694742e-4, 2.502801899382451e-4, 2.546803433285799e-4, 2.537042815961023e-4, 2.425070091271139e-4, 2.413742858500092e-4, 2.556316661275954e-4, 2.481493623267318e-4, 2.468516965343222e-4, 2.49790797054966e-4, 2.62775311948438e-4, 2.463725032633025e-4, 2.459976961326673e-4, 2.504353457815046e-4, 2.584887677773949e-4, 2.556716364225553e-4, 2.506785201234435e-4, 2.460058623512701e-4, 2.455355460748382e-4, 2.551233557019923e-4, 2.577519680847773e-4, 2.502879464032722e-4, 2.460016230886263e-4, 2.428251057956504e-4, 2.534574150217265e-4, 2.512822256594475e-4, 2.584931881402873e-4, 2.504385068184741e-4, 2.4680852847265e-4, 2.446217785361123e-4, 2.514437242293354e-4, 2.464707765493792e-4, 2.454792794556538e-4, 2.500152197235034e-4, 2.555983373855454e-4, 2.567806421534535e-4, 2.548144166000844e-4, 2.508328968807935e-4, 2.464374196805841e-4, 2.474092399720699e-4, 2.503516988338408e-4, 2.578517030498895e-4, 2.508232260762838e-4]
m3a_total_width = [2.546675802664565e-4, 2.482727689879886e-4, 2.543115897873684e-4, 2.54312173606757e-4, 2.559343334154369e-4, 2.503088463221281e-4, 2.494474059021694e-4, 2.489449600615035e-4, 2.541779324968275e-4, 2.507217848171858e-4, 2.567152681454306e-4, 2.516534932158754e-4, 2.49481399597698e-4, 2.487074377467841e-4, 2.601333243188279e-4, 2.543472598064665e-4, 2.51495659776866e-4, 2.581669137905335e-4, 2.549774326774945e-4, 2.498571411221687e-4, 2.456229654514697e-4, 2.495356713921558e-4, 2.520822715548661e-4, 2.538973431452513e-4, 2.508271529100166e-4, 2.481017160030526e-4, 2.513655552319263e-4, 2.47771575959e-4, 2.473764221357366e-4, 2.476066989903318e-4, 2.512903918028067e-4, 2.558951073738935e-4, 2.573602607023502e-4, 2.526905922979154e-4, 2.465070663321828e-4, 2.491446132442884e-4, 2.503018107992139e-4, 2.544092190346695e-4, 2.553456473398767e-4, 2.588684004227564e-4, 2.517078504365895e-4, 2.467793047792634e-4, 2.496890300531553e-4, 2.488899515386972e-4, 2.446389319979182e-4, 2.512326939282383e-4, 2.624337157873698e-4, 2.395047362074229e-4, 2.447452746463172e-4, 2.559460307782202e-4]
m5a_merged = [1.88362284932516e-5, 1.85083263281767e-5, 1.984345847031495e-5, 2.035455235848988e-5, 1.852014206059436e-5, 2.197491619104937e-5, 2.031066434342917e-5, 2.09299051820112e-5, 1.990658858070857e-5, 2.121749013207601e-5, 2.009904132932276e-5, 1.944643737610604e-5, 1.87222942330343e-5, 1.75119409890033e-5, 1.959310081301943e-5, 1.995401807740153e-5, 2.065942046019023e-5, 1.997835683943423e-5, 1.995876148263263e-5, 1.911549949690748e-5, 1.978151171190979e-5, 1.820156988045427e-5, 1.973017479902587e-5, 2.061691464304294e-5, 1.856326724885334e-5, 1.849553772540966e-5, 2.001288237993455e-5, 2.078983911781799e-5, 1.949105348397241e-5, 1.915573824390511e-5, 2.28904005291318e-5, 1.756464186437878e-5, 2.106677554783269e-5, 2.212874146676185e-5, 1.791151450493498e-5, 1.949539659691548e-5, 1.950538112953978e-5, 1.985573580255175e-5, 1.920044893105773e-5, 2.078359145973527e-5, 1.961038094322031e-5, 2.085773688972892e-5, 1.952904081276713e-5, 1.758122439024252e-5, 1.915397525361143e-5, 1.810435971143307e-5, 2.095975031924779e-5, 2.02090441680635e-5, 1.932644878951083e-5, 1.905033237208521e-5]
m5a_fingers = [2.001886769390426e-5, 1.93647345019957e-5, 1.891146853151516e-5, 1.741204927825256e-5, 2.018893914571386e-5, 2.122378881184821e-5, 1.99228311717637e-5, 1.990887303170846e-5, 2.034969922556917e-5, 1.884796841864324e-5, 2.29522072156714e-5, 2.235458376304358e-5, 1.743352220607642e-5, 2.018223262576727e-5, 2.058547619704061e-5, 1.8921674214785e-5, 1.776006852825546e-5, 2.03448722476884e-5, 2.015277579382139e-5, 1.900196711232755e-5, 1.888049317245793e-5, 1.980030823843558e-5, 1.905613200956467e-5, 2.113732617560482e-5, 1.759298832630131e-5, 1.982897789821764e-5, 2.019421659883941e-5, 2.025699364695353e-5, 2.150775408304691e-5, 1.802177420710252e-5, 1.796836836059305e-5, 1.875454109984695e-5, 1.914856380433099e-5, 2.02942611312088e-5, 2.033291823152258e-5, 1.976247956697033e-5, 1.973547241894457e-5, 1.928746972727465e-5, 1.912618670031879e-5, 1.742164763068616e-5, 1.817697312972997e-5, 1.737297659927528e-5, 2.090790466461722e-5, 1.884001264484438e-5, 1.981586942297877e-5, 1.888031431583441e-5, 1.818444025473293e-5, 1.975246091117603e-5, 2.120566574107148e-5, 2.210305465687049e-5]
m5a_total_width = [1.864030518762896e-5, 2.122041586635412e-5, 1.898106986388155e-5, 1.829618149520786e-5, 2.019612939212212e-5, 2.062374982438313e-5, 1.962569713358057e-5, 2.067521682699597e-5, 1.974816829095668e-5, 1.970718022521918e-5, 2.121418068395508e-5, 1.947574466501078e-5, 1.885526353519618e-5, 2.206599730157979e-5, 1.745136325752468e-5, 1.963472157058554e-5, 2.011958279177911e-5, 2.003681107098833e-5, 1.885514805381565e-5, 1.866961937880413e-5, 2.16310960726579e-5, 1.980231328837373e-5, 1.808575187698357e-5, 2.008340871887272e-5, 1.991915003479987e-5, 1.957399179021782e-5, 2.107448972031665e-5, 1.808102185188194e-5, 1.897311920055593e-5, 1.77926870150915e-5, 1.905133678073087e-5, 1.968601209049493e-5, 2.345728217532927e-5, 1.907402226037237e-5, 1.820485411074303e-5, 1.952562783422845e-5, 1.918336441389824e-5, 1.876549952239178e-5, 1.780540972606392e-5, 2.02615161546231e-5, 2.069484933559049e-5, 1.944902462674199e-5, 2.081656328444762e-5, 1.787749223224749e-5, 1.784609912806098e-5, 1.864925001804005e-5, 1.953860709887068e-5, 2.160109576403429e-5, 2.000880556513734e-5, 1.798377000120262e-5]
m3_merged = [2.773416613367219e-4, 2.749174482711281e-4, 2.795237678797913e-4, 2.786882246434974e-4, 2.918918835944917e-4, 2.721416977408964e-4, 2.706025366380482e-4, 2.720784131483578e-4, 2.86588092593798e-4, 2.809215770458173e-4, 2.868566301153785e-4, 2.682166691215238e-4, 2.732697370098625e-4, 2.892770758474161e-4, 2.5212994272103e-4, 3.011176297545159e-4, 2.572763999105498e-4, 2.780882099443494e-4, 2.764061123869399e-4, 2.644269106224506e-4, 2.710632417348147e-4, 2.702156776583364e-4, 2.774481321932976e-4, 2.694964373813058e-4, 2.726698910293646e-4, 2.924774279694509e-4, 2.592989799100887e-4, 2.931873153259323e-4, 2.762971972783412e-4, 2.614936183160943e-4, 2.635247461298951e-4, 2.861153029248831e-4, 2.860619954556665e-4, 2.682652769162019e-4, 2.801961399626074e-4, 2.822685329450236e-4, 2.843688742525108e-4, 2.724684635805052e-4, 2.681956852220724e-4, 2.571382004354916e-4, 2.843148890732672e-4, 2.666791845929717e-4, 2.698583215295647e-4, 2.656388518685049e-4, 2.659227654796537e-4, 2.891785266444513e-4, 2.977650332418313e-4, 2.378050069559157e-4, 2.854301459689623e-4, 2.801443665686743e-4]
m3_fingers = [2.747035404599904e-4, 2.699183143533845e-4, 2.727951960633072e-4, 2.719974385678725e-4, 3.085705968549762e-4, 2.846249403479495e-4, 2.688273165965087e-4, 2.776057634632199e-4, 2.573174083682281e-4, 2.659952375896578e-4, 2.672532962877082e-4, 2.813969483063151e-4, 2.730587270500968e-4, 2.912093292734529e-4, 2.817019672838803e-4, 2.762532120128836e-4, 2.715256324218839e-4, 2.620381185482225e-4, 2.825377823973511e-4, 2.72252288930859e-4, 2.676628942733586e-4, 2.707143666007029e-4, 2.609106340277535e-4, 2.840102570942152e-4, 2.981188065834563e-4, 2.8025021986448e-4, 2.789119519984277e-4, 2.617478453258645e-4, 2.754055151440067e-4, 2.852042444779143e-4, 2.725594513341215e-4, 2.740369231934402e-4, 2.771798315711026e-4, 2.837167340460182e-4, 2.643686927237161e-4, 2.785922422108601e-4, 2.772835336947617e-4, 2.726966093432107e-4, 2.881737092019533e-4, 2.85481506831789e-4, 2.96825794480364e-4, 2.715814336026502e-4, 2.797201584157985e-4, 2.621868177863015e-4, 2.778781505946744e-4, 2.823575656038732e-4, 2.841921724910032e-4, 2.563356087521458e-4, 2.504335481650216e-4, 3.028431755499918e-4]
m3_total_width = [2.701305762087269e-4, 2.862296257396257e-4, 2.536888150964922e-4, 2.620411196544992e-4, 2.756231969147926e-4, 2.818893482675333e-4, 2.59016363557435e-4, 2.519368553026147e-4, 2.852183613623049e-4, 2.745889561071024e-4, 2.791718050288994e-4, 2.671058785307379e-4, 2.866620179166057e-4, 2.809335183421857e-4, 2.751806384514721e-4, 2.838580328493323e-4, 2.726361610704553e-4, 2.692704485904029e-4, 2.66572860463582e-4, 2.776806530352671e-4, 2.763701844453459e-4, 2.686121189648116e-4, 2.841691115920975e-4, 2.967669383259486e-4, 2.822274832017524e-4, 2.606652380980345e-4, 2.638558638375643e-4, 2.717209632678297e-4, 2.9039699016703e-4, 2.769695897262281e-4, 2.872310257623356e-4, 2.857767339208006e-4, 2.67719915238912e-4, 2.811833437189326e-4, 2.650958785299362e-4, 2.864422760157359e-4, 2.833030280333382e-4, 2.821245149234874e-4, 2.77357646278259e-4, 2.790353504052434e-4, 2.679953934121848e-4, 2.933867961176506e-4, 2.78204703732382e-4, 2.78367332202184e-4, 2.755369801259733e-4, 2.646228364847347e-4, 2.951999476505651e-4, 2.846650057640732e-4, 2.95625186113202e-4, 2.672978997570463e-4]
load_collapsed = [5.469433624799291e-4, 5.416281960912428e-4, 5.435736448674983e-4, 5.406147266049516e-4, 5.394642718558468e-4, 5.446139893909574e-4, 5.377500893365e-4, 5.42227386975444e-4, 5.478032774460934e-4, 5.420352126092876e-4, 5.40234965244149e-4, 5.395811868988964e-4, 5.446780828189113e-4, 5.368092167095662e-4, 5.460088030595778e-4, 5.45939801452483e-4, 5.426866767169608e-4, 5.397127778373617e-4, 5.38309790438049e-4, 5.42959672521881e-4, 5.448395137679363e-4, 5.413056761689045e-4, 5.421049830885427e-4, 5.45417905879822e-4, 5.403436317988758e-4, 5.41771789197773e-4, 5.406329979278923e-4, 5.382847726688733e-4, 5.41396499597363e-4, 5.428870455072843e-4, 5.395980888090179e-4, 5.39928786459698e-4, 5.39729481807194e-4, 5.454317364249617e-4, 5.4300025510165e-4, 5.381901856171822e-4, 5.428107562958778e-4, 5.407605272955002e-4, 5.465069764525182e-4, 5.418598612240283e-4, 5.400463837278435e-4, 5.463950893084685e-4, 5.422093679768175e-4, 5.386963407963269e-4, 5.394812472470367e-4, 5.417755667137397e-4, 5.369053483558206e-4, 5.448297672969449e-4, 5.416739377542279e-4, 5.424591702786613e-4, 5.419842455137436e-4, 5.410111158084957e-4, 5.420027031932395e-4, 5.456882552643122e-4, 5.406680317351642e-4, 5.396032738447798e-4, 5.461569420859985e-4, 5.445322031032429e-4, 5.410811231902068e-4, 5.443945094677077e-4, 5.34887465175396e-4, 5.403520891436309e-4, 5.41947227813977e-4, 5.485445328747146e-4, 5.408587715649282e-4, 5.43546885431137e-4, 5.378930518920577e-4, 5.391671972536372e-4, 5.418386462750086e-4, 5.43416155694601e-4, 5.45082220091031e-4, 5.401589506368321e-4, 5.377737880731676e-4, 5.4018237870683e-4, 5.39108740438346e-4]
load_segments = [5.396471172751799e-4, 5.394905212719805e-4, 5.42071265797063e-4, 5.41101732600871e-4, 5.438882569205744e-4, 5.442946072941948e-4, 5.402186258658473e-4, 5.397265124703551e-4, 5.417213940595161e-4, 5.425757407515122e-4, 5.373777704039129e-4, 5.413175338989523e-4, 5.430897884527511e-4, 5.392892437860383e-4, 5.429179256880856e-4, 5.385594907303462e-4, 5.360654821521815e-4, 5.408708072462409e-4, 5.389403444991461e-4, 5.422593742391707e-4, 5.398287249923639e-4, 5.400036412308434e-4, 5.405497215239391e-4, 5.392983877157212e-4, 5.368900974420873e-4, 5.411534699834991e-4, 5.488553909542143e-4, 5.387717230079872e-4, 5.426527389586835e-4, 5.381646015953159e-4, 5.447419143079987e-4, 5.376587797395332e-4, 5.425260320890621e-4, 5.368271384986051e-4, 5.431968255252204e-4, 5.467291202317925e-4, 5.40176691977895e-4, 5.44482794951881e-4, 5.424607317978461e-4, 5.439323735310503e-4, 5.446054422681562e-4, 5.429624280806761e-4, 5.383295551878511e-4, 5.345442841147505e-4, 5.435339629795491e-4, 5.383540300376438e-4, 5.428557795327041e-4, 5.385046854019804e-4, 5.43216659083405e-4, 5.416402952016786e-4, 5.39067965594324e-4, 5.400715774327644e-4, 5.350829225852574e-4, 5.424259120925118e-4, 5.391857524423421e-4, 5.379338949193097e-4, 5.384861039107597e-4, 5.38451941363427e-4, 5.429149761302932e-4, 5.453047817936818e-4, 5.400825279166729e-4, 5.372745968026532e-4, 5.410646189394006e-4, 5.430878309945764e-4, 5.421118090406934e-4, 5.375312251036518e-4, 5.408012333604842e-4, 5.41067321968125e-4, 5.411841837294762e-4, 5.423486359270521e-4, 5.422961179863336e-4, 5.433103462572225e-4, 5.39055591187762e-4, 5.395624037436431e-4, 5.366162903286398e-4]
