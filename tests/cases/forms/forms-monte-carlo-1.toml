# ngspice's currents in A for the deck of this name in tests/forms.rs, written by
# `READINGS=write cargo test --release --locked --test forms`.
deck = "516c8798aa6d17fd"

[currents]
m1_merged = [8.401723364586944e-4, 7.699520935010029e-4, 7.938447413189387e-4, 7.871067554380828e-4, 8.196596062317874e-4, 7.928686808843233e-4, 8.039471049821889e-4, 8.35263257539548e-4, 8.226944569578731e-4, 7.836741510113265e-4, 7.871016784756213e-4, 7.870609359904024e-4, 8.09410682061168e-4, 8.078980426882432e-4, 7.923140012526253e-4, 7.845644264519447e-4, 8.160321679400173e-4, 8.154334736791002e-4, 8.081763883029114e-4, 8.23294348233583e-4, 7.918225044319105e-4, 8.089911341384592e-4, 8.052458167674414e-4, 8.38314576936755e-4, 7.843772407674643e-4, 8.020884917950277e-4, 7.686352535669905e-4, 7.467808664651798e-4, 8.243496259137117e-4, 7.89441902341731e-4, 8.202592823452759e-4, 7.91471443405467e-4, 7.854165475104924e-4, 7.962992851809625e-4, 8.192693230294479e-4, 8.170590401756495e-4, 7.998693842552196e-4, 7.936507572807727e-4, 8.177781507708315e-4, 7.866612138347218e-4, 7.853215133699909e-4, 8.210289040007923e-4, 7.863779058851494e-4, 8.292508490797823e-4, 7.726800531354938e-4, 8.049652927209772e-4, 7.900988501617912e-4, 7.625667956552284e-4, 8.102798708371772e-4, 7.581884604876687e-4]
m1_fingers = [7.563181581195545e-4, 7.963807900952056e-4, 8.046546483769807e-4, 7.618258804857111e-4, 8.010322763266544e-4, 8.211398161926363e-4, 8.139788362649305e-4, 7.929832616213762e-4, 8.153022476688806e-4, 8.240604043171836e-4, 8.04286810448562e-4, 7.710464429338884e-4, 8.342352465282726e-4, 8.163231403910606e-4, 7.911701441058339e-4, 8.016338631860985e-4, 7.924507561414551e-4, 7.825945897661432e-4, 8.098257745177261e-4, 8.239919778313971e-4, 8.157799234076481e-4, 7.580109230425954e-4, 8.102481418446848e-4, 8.037203263759323e-4, 8.180799219313206e-4, 8.0470258252484e-4, 7.726675660171562e-4, 8.201640786346942e-4, 8.169905821744441e-4, 7.845477513338823e-4, 7.863138157014372e-4, 7.913649451366279e-4, 7.752247384534266e-4, 7.839028447331232e-4, 8.347294374365967e-4, 8.569928772680837e-4, 8.008006661678613e-4, 7.883799705552339e-4, 7.781908187529489e-4, 7.88809306766107e-4, 8.299271867152295e-4, 7.822623642698753e-4, 8.043797421910335e-4, 8.167380967722387e-4, 8.472974247351397e-4, 7.860707076306622e-4, 7.95427318077975e-4, 7.991015341138937e-4, 7.975882531131573e-4, 8.203141097970178e-4]
m1_total_width = [8.156251896359878e-4, 7.836973545694015e-4, 7.698591464468107e-4, 7.944695775443933e-4, 8.007466862351431e-4, 7.794516376968819e-4, 8.140391563866978e-4, 8.013006597231698e-4, 8.123806188161942e-4, 8.109380215552131e-4, 8.146010368646206e-4, 7.912082872703341e-4, 8.004657410442262e-4, 8.032735736583085e-4, 8.163259931151245e-4, 8.160118014072237e-4, 7.983531489289541e-4, 8.025129325112956e-4, 8.078598357064981e-4, 8.144464259291773e-4, 8.114213875841936e-4, 8.092013913797158e-4, 7.857851178324771e-4, 8.151457080524116e-4, 7.96398606596832e-4, 7.856336194757563e-4, 8.039767932508934e-4, 8.010251012919023e-4, 8.061233792522604e-4, 7.978728672663749e-4, 8.031154866421364e-4, 7.992154120146366e-4, 8.101844313922746e-4, 8.075177523513832e-4, 7.840708357741977e-4, 7.808207743095763e-4, 8.183224404776646e-4, 7.911289678636246e-4, 8.049905485303377e-4, 7.919028856648858e-4, 8.064500871083069e-4, 7.771258471880871e-4, 7.872689825062507e-4, 8.283416611678807e-4, 8.059362374751577e-4, 8.042001192976878e-4, 8.082915215969766e-4, 8.143808629996474e-4, 7.937739338448602e-4, 7.937596244522449e-4]
m3a_merged = [2.497898717263927e-4, 2.470502805974883e-4, 2.490245524390047e-4, 2.609814342895804e-4, 2.541888254224134e-4, 2.547973933356984e-4, 2.521684523089721e-4, 2.504980553248506e-4, 2.531805050089049e-4, 2.557498985927449e-4, 2.495147090691638e-4, 2.539689110805064e-4, 2.525555958759577e-4, 2.494631284511058e-4, 2.566248095847087e-4, 2.524585249068789e-4, 2.532093344290928e-4, 2.544409053828259e-4, 2.444767467400973e-4, 2.607916118717614e-4, 2.547119271582819e-4, 2.512589132452683e-4, 2.457909639429698e-4, 2.51723056104939e-4, 2.513593417483098e-4, 2.538493575505625e-4, 2.431924671300427e-4, 2.500161894255712e-4, 2.497690797636232e-4, 2.493104185941966e-4, 2.517380361543309e-4, 2.521653714432984e-4, 2.517400033313251e-4, 2.499326514844476e-4, 2.539862806354119e-4, 2.525740587269176e-4, 2.524362326006419e-4, 2.419379414545023e-4, 2.549489151376719e-4, 2.475010365961816e-4, 2.53401298705571e-4, 2.563033412568486e-4, 2.465372637279542e-4, 2.496562154713743e-4, 2.566603138539347e-4, 2.464830942671449e-4, 2.482934824438558e-4, 2.432215539595294e-4, 2.45957613229094e-4, 2.518309438742303e-4]
m3a_fingers = [2.424491578305438e-4, 2.493836976166471e-4, 2.476305345110374e-4, 2.52603250033172e-4, 2.482525048590565e-4, 2.479174171260855e-4, 2.517254330562835e-4, 2.498933241065389e-4, 2.503809976833675e-4, 2.482338773729571e-4, 2.485916352887453e-4, 2.501309511188153e-4, 2.541507185624668e-4, 2.479044307882646e-4, 2.493546717540541e-4, 2.453258983576407e-4, 2.508345325260635e-4, 2.51956517506499e-4, 2.588507603344123e-4, 2.502444991929551e-4, 2.504932277386759e-4, 2.551107785140137e-4, 2.450930341563217e-4, 2.625146842208156e-4, 2.547555731646719e-4, 2.503729947420411e-4, 2.558838847537708e-4, 2.5207664399709e-4, 2.472706795110518e-4, 2.539428607029408e-4, 2.583440264799883e-4, 2.508916950638637e-4, 2.520301200771497e-4, 2.526960297376251e-4, 2.423489994660345e-4, 2.497167219376244e-4, 2.506587731848475e-4, 2.514241111345723e-4, 2.559915759096343e-4, 2.533975707966288e-4, 2.48639069755727e-4, 2.458999618463831e-4, 2.47974578762372e-4, 2.512139554791055e-4, 2.452520584360488e-4, 2.523394756394541e-4, 2.498142831603831e-4, 2.476430341333232e-4, 2.449163422560464e-4, 2.513555069660121e-4]
m3a_total_width = [2.497445383164779e-4, 2.468642675680921e-4, 2.496758319267683e-4, 2.514583283302861e-4, 2.459759036857363e-4, 2.48803457601119e-4, 2.476621243163654e-4, 2.525633883611669e-4, 2.584933406452987e-4, 2.433911865002483e-4, 2.481387872716491e-4, 2.529105510592211e-4, 2.540213795209322e-4, 2.508344744446729e-4, 2.432862723420644e-4, 2.555833307450982e-4, 2.46209933996263e-4, 2.585687671369657e-4, 2.535139578198897e-4, 2.525755803988797e-4, 2.565983692528785e-4, 2.496181270659273e-4, 2.564845011754011e-4, 2.528387691899218e-4, 2.481138861928772e-4, 2.495429765398197e-4, 2.595183283122596e-4, 2.585061448717452e-4, 2.525242123416135e-4, 2.519459620122649e-4, 2.4611296214265e-4, 2.545394298390617e-4, 2.525081553620724e-4, 2.456541092285443e-4, 2.479117138602556e-4, 2.601134526159926e-4, 2.479314511991439e-4, 2.524441063150411e-4, 2.417141766692735e-4, 2.5204705673567e-4, 2.549915131727296e-4, 2.440102916800926e-4, 2.580149229045141e-4, 2.461431121119524e-4, 2.467775786437476e-4, 2.603175833206309e-4, 2.460438391737804e-4, 2.478956902646073e-4, 2.541382083693991e-4, 2.504568078374909e-4]
m5a_merged = [2.088784522958319e-5, 1.986521843280482e-5, 2.139743511006455e-5, 1.792352954134348e-5, 1.84494726699503e-5, 2.028408846090502e-5, 1.835389700220302e-5, 1.868946505506706e-5, 2.084836927723419e-5, 1.962090221539932e-5, 1.901788433976252e-5, 1.945541315722613e-5, 1.86827120427337e-5, 1.86927630553748e-5, 1.910559092772879e-5, 1.899136100268987e-5, 2.084546075565609e-5, 2.041377153314417e-5, 2.155221466751314e-5, 1.957472904894845e-5, 1.612744764159946e-5, 1.913088082602845e-5, 1.979932125317253e-5, 1.938455290569595e-5, 1.846823400755964e-5, 1.91916258560354e-5, 1.744501886805083e-5, 1.848500311268236e-5, 2.168503619847349e-5, 1.744478301347191e-5, 2.096073328347863e-5, 1.938774282482427e-5, 1.901992000927048e-5, 2.070136116160554e-5, 1.865905453752627e-5, 1.728257535637406e-5, 1.901499334043977e-5, 1.888875729693859e-5, 1.946861768037118e-5, 1.920253660064007e-5, 2.031638065875738e-5, 2.193769218226949e-5, 1.787266710464534e-5, 1.893385193382259e-5, 2.054686540279779e-5, 1.780368117162891e-5, 1.871032372787254e-5, 2.00564825567082e-5, 2.032593311160347e-5, 2.048631935777818e-5]
m5a_fingers = [1.806937771776625e-5, 1.959689158963305e-5, 1.986807075731595e-5, 1.913307707913751e-5, 1.873410669020036e-5, 1.957468644641757e-5, 2.112994633040243e-5, 2.056837601720424e-5, 2.108110223667838e-5, 1.827759854508559e-5, 2.054527350866782e-5, 2.106895588217198e-5, 1.708042275488713e-5, 1.981955992166624e-5, 1.996987097154651e-5, 2.058303656597184e-5, 1.921927825116691e-5, 1.967300069470905e-5, 2.172404531198234e-5, 1.771387379736079e-5, 2.043879731125674e-5, 1.879014860155454e-5, 1.903669206143816e-5, 1.970646829413565e-5, 1.779959388414605e-5, 1.86272896266354e-5, 1.924338853464321e-5, 2.016836095563353e-5, 1.913118495541852e-5, 1.867563279571959e-5, 1.832420459238265e-5, 2.168150913655839e-5, 1.763279933733207e-5, 2.106461509725341e-5, 1.92544937241421e-5, 1.766817393064439e-5, 1.828778370017384e-5, 1.943565195217144e-5, 2.047993388773787e-5, 1.752821745204872e-5, 1.834837584142705e-5, 1.827777804625993e-5, 1.900433869741775e-5, 2.130244144794239e-5, 2.148778047279939e-5, 1.986341892545092e-5, 1.747699418301347e-5, 2.049380638901145e-5, 1.960818331913153e-5, 2.087568816282453e-5]
m5a_total_width = [1.867521108636812e-5, 1.950339457634006e-5, 2.111485879091862e-5, 1.897088688491196e-5, 2.028959738036625e-5, 1.919126594947859e-5, 1.886755191293516e-5, 1.983778602452409e-5, 1.818216412883666e-5, 1.922302792775783e-5, 2.038231661772704e-5, 1.752247197356598e-5, 1.741043261876789e-5, 1.947097584824309e-5, 2.081816354063647e-5, 2.061324890851451e-5, 1.747003824038862e-5, 1.949186497102098e-5, 2.140725776375325e-5, 1.971386164717568e-5, 2.38684237459999e-5, 1.834632922494573e-5, 1.973747718912559e-5, 2.127142777201812e-5, 1.71027257623137e-5, 2.07206062178512e-5, 2.070934646271338e-5, 1.950528652444779e-5, 2.074489480960191e-5, 1.839803733205778e-5, 1.913876277346519e-5, 1.817907544953996e-5, 2.263387149076257e-5, 1.922349277761262e-5, 2.154659545819913e-5, 1.769628558295853e-5, 1.960205353261808e-5, 2.162537245666441e-5, 2.111207494921285e-5, 2.134455170785428e-5, 1.733068399144451e-5, 1.951812536124184e-5, 2.105069763770357e-5, 1.727983900399067e-5, 1.864077064297337e-5, 1.848095850120329e-5, 2.02019404387287e-5, 1.837580565371925e-5, 1.915633266791079e-5, 1.853884326981359e-5]
m3_merged = [2.834019860015191e-4, 2.78660201387726e-4, 2.853901875913556e-4, 2.702767026015185e-4, 2.744107977527832e-4, 2.998640199549929e-4, 2.889370625940302e-4, 2.791255760342393e-4, 2.644819774813845e-4, 2.775025851180501e-4, 2.659350240389602e-4, 2.836751693393313e-4, 2.52853749363624e-4, 2.622834875122548e-4, 2.61193442460228e-4, 2.961339032248322e-4, 2.554167782616856e-4, 2.522035873787631e-4, 2.683482095889034e-4, 2.871119058236171e-4, 2.698237223541511e-4, 2.692535239199878e-4, 2.696848651519979e-4, 2.818037899960102e-4, 2.689054909294775e-4, 2.781150992659243e-4, 2.661561869565787e-4, 2.691943783909023e-4, 2.787559280312546e-4, 2.700985296653913e-4, 2.783312308158314e-4, 2.772634812556185e-4, 2.62327703445947e-4, 2.856184220116076e-4, 2.871166297662986e-4, 2.617453509420609e-4, 2.915670471925202e-4, 2.76679022924109e-4, 2.536458733927438e-4, 2.518197633356312e-4, 2.816679806041666e-4, 2.926002492080193e-4, 2.716993258583267e-4, 2.869673146905227e-4, 2.736886990433451e-4, 2.782674928324957e-4, 2.735414748804843e-4, 2.659731168345447e-4, 2.804294329060431e-4, 3.04288387246554e-4]
m3_fingers = [2.877465427252868e-4, 2.667101428293871e-4, 2.802003145012666e-4, 2.577932753705485e-4, 2.638638555676129e-4, 2.704598656355778e-4, 2.844307954566923e-4, 3.002145367163103e-4, 2.724215585778039e-4, 2.652519616274732e-4, 2.683611334054863e-4, 2.584494697569252e-4, 2.595847371249828e-4, 2.559391896441408e-4, 2.840496146620103e-4, 2.591328884679611e-4, 2.802536316963804e-4, 2.741702753721632e-4, 2.907927506367522e-4, 2.758466235807701e-4, 2.733868725137215e-4, 2.669103005476028e-4, 2.585193432535285e-4, 2.68144876527758e-4, 2.838067355600306e-4, 2.742413406381615e-4, 2.552934615023643e-4, 2.650974525942977e-4, 3.159700083987839e-4, 2.787169304236774e-4, 2.791587266755408e-4, 2.725687783536601e-4, 2.875481235140899e-4, 2.904770674729065e-4, 2.595754033494144e-4, 2.650814475196953e-4, 3.076402770578572e-4, 2.792877802805446e-4, 2.673290414548363e-4, 2.681187219668694e-4, 2.876166953317202e-4, 2.534990006531554e-4, 2.713607647405365e-4, 2.600703211544791e-4, 2.5828807004942e-4, 2.705696035535353e-4, 2.664239529562053e-4, 2.803964775589772e-4, 2.556400606075621e-4, 2.872183986908083e-4]
m3_total_width = [2.52463181173862e-4, 2.714406462253627e-4, 2.733995797754019e-4, 3.04917444458902e-4, 2.604277443682967e-4, 2.698688050030706e-4, 2.716491645491648e-4, 2.75843683609639e-4, 2.699362892069901e-4, 2.615667504992092e-4, 2.656925374566743e-4, 2.567454038677475e-4, 2.827834186106271e-4, 2.808359130345994e-4, 2.914938648300169e-4, 2.811001865909435e-4, 2.821153053405023e-4, 2.68941351619395e-4, 2.603573839403961e-4, 2.589686599001051e-4, 2.729748259283071e-4, 2.740294483944972e-4, 2.844384318003434e-4, 2.630796411921266e-4, 3.035888355926442e-4, 2.608323864136397e-4, 2.900173450043064e-4, 2.737529206117695e-4, 2.77612214908074e-4, 2.576748281855612e-4, 2.815953201509569e-4, 2.728559876463144e-4, 2.893531243250147e-4, 2.76441700644281e-4, 2.800440207701704e-4, 2.721566394966179e-4, 2.705794194749478e-4, 2.722051802752923e-4, 2.957989171636366e-4, 2.957721911922562e-4, 2.677191820273928e-4, 2.670152167485729e-4, 2.870796205789172e-4, 2.64216222699204e-4, 2.788208754493926e-4, 2.67018360687904e-4, 2.646381971833367e-4, 2.698487228948443e-4, 2.811850038817731e-4, 2.66898895733475e-4]
load_collapsed = [5.412490341435705e-4, 5.456281622506637e-4, 5.43599035629394e-4, 5.424057754134237e-4, 5.401432026641145e-4, 5.444193107470852e-4, 5.409047409130202e-4, 5.400489139011089e-4, 5.480469581726349e-4, 5.381266497789111e-4, 5.432061147883083e-4, 5.383661874685947e-4, 5.416013496161026e-4, 5.435604389932014e-4, 5.433769347336914e-4, 5.457757591379175e-4, 5.43977979678395e-4, 5.410646608070557e-4, 5.422220349089735e-4, 5.411558249269061e-4, 5.434671107427264e-4, 5.460221097762646e-4, 5.3838123772533e-4, 5.446095135558521e-4, 5.398963747072633e-4, 5.437341558154479e-4, 5.411574003619246e-4, 5.410847125242174e-4, 5.429483495435483e-4, 5.41473490499586e-4, 5.459301270369782e-4, 5.406547552870983e-4, 5.406803127269016e-4, 5.39519426773577e-4, 5.448781802145641e-4, 5.425111339533994e-4, 5.44184471162168e-4, 5.434827487964949e-4, 5.422405349908427e-4, 5.443395995148315e-4, 5.408484973336153e-4, 5.405120005923109e-4, 5.462731739642179e-4, 5.385526903401161e-4, 5.449326172480146e-4, 5.463563632043256e-4, 5.411973139364118e-4, 5.412947953345182e-4, 5.452612646213301e-4, 5.422772877229365e-4, 5.422394468520136e-4, 5.403904339262161e-4, 5.405046519560419e-4, 5.441622883369385e-4, 5.399518219043331e-4, 5.381733923318227e-4, 5.428166886872338e-4, 5.39301845783699e-4, 5.435472534287555e-4, 5.413640732666869e-4, 5.425735818625765e-4, 5.369014220070328e-4, 5.4460479243508e-4, 5.392651064352327e-4, 5.475763679988477e-4, 5.414291889909856e-4, 5.408178695717331e-4, 5.47200969123654e-4, 5.482756047878734e-4, 5.379719629687862e-4, 5.450613118978404e-4, 5.383381548309113e-4, 5.451856421091472e-4, 5.448960240089923e-4, 5.420372120749778e-4]
load_segments = [5.39730963000952e-4, 5.428440994738257e-4, 5.39618040221769e-4, 5.412333834828448e-4, 5.432876247603857e-4, 5.391143938930434e-4, 5.419745015017366e-4, 5.455186736035289e-4, 5.430270325240058e-4, 5.390666848167983e-4, 5.424469567233414e-4, 5.444816183934539e-4, 5.389963346140864e-4, 5.430768907325259e-4, 5.396146629895945e-4, 5.447302410488755e-4, 5.415289934388792e-4, 5.439256030562167e-4, 5.421557152509165e-4, 5.425314919756188e-4, 5.41356989054588e-4, 5.440581405981512e-4, 5.398174217660229e-4, 5.388099856680137e-4, 5.392841457649011e-4, 5.371359667666539e-4, 5.453103046460933e-4, 5.404031820367278e-4, 5.389688561645983e-4, 5.391621655554749e-4, 5.427383153749216e-4, 5.363504611306039e-4, 5.396902916936924e-4, 5.359695842114057e-4, 5.411737869005784e-4, 5.417511121737287e-4, 5.388547408365085e-4, 5.412488884070157e-4, 5.386151729608324e-4, 5.371536813603625e-4, 5.396170511311263e-4, 5.367066891906885e-4, 5.398774036407053e-4, 5.383782142964547e-4, 5.407913926942162e-4, 5.406014563388295e-4, 5.406230567260861e-4, 5.412980527913225e-4, 5.380034287106386e-4, 5.41931750378824e-4, 5.373418133295185e-4, 5.391066662599892e-4, 5.454237339683615e-4, 5.42097167748494e-4, 5.469531020454929e-4, 5.420853810734275e-4, 5.390837605226614e-4, 5.367757946821913e-4, 5.412945706926783e-4, 5.398570779212436e-4, 5.424023804269304e-4, 5.401385438514386e-4, 5.39534527091122e-4, 5.385526228322071e-4, 5.429919678921896e-4, 5.377889346443454e-4, 5.44488182122646e-4, 5.409540272968763e-4, 5.426151692675199e-4, 5.419479472136904e-4, 5.400355385159067e-4, 5.374601722654207e-4, 5.421521897842965e-4, 5.388841312118711e-4, 5.434675948410919e-4]
