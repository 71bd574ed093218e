# ngspice's currents in A for the deck of this name in tests/forms.rs, written by
# `READINGS=write cargo test --release --locked --test forms`.
deck = "7b345c4b0d211625"

[currents]
m1_merged = [8.055844327434503e-4, 7.858383006114078e-4, 8.490445278358238e-4, 7.896928087365584e-4, 8.343206607034359e-4, 8.326415395989994e-4, 8.15136453327564e-4, 8.229800111040353e-4, 8.101506483624288e-4, 7.965135560177306e-4, 7.814016735929186e-4, 7.989283084653687e-4, 7.929496233220756e-4, 8.091355673601197e-4, 7.867489905977187e-4, 8.013521248685374e-4, 8.276766574138172e-4, 7.913500934443041e-4, 7.732293346675301e-4, 7.983691614469046e-4, 7.909219569850467e-4, 7.891826031712346e-4, 8.048500272221093e-4, 7.923419614039029e-4, 8.599867825328233e-4, 7.968404622308856e-4, 8.025397115662414e-4, 7.983576771212753e-4, 7.805440920599926e-4, 7.987951425614814e-4, 7.983569513546618e-4, 8.231175541656699e-4, 7.828963834180247e-4, 8.078612393302709e-4, 7.866939204609347e-4, 8.391869006911801e-4, 8.222456750069385e-4, 8.06424246079851e-4, 8.271947743027086e-4, 8.265143357537863e-4, 8.212791672356501e-4, 8.00271407435188e-4, 7.790981026769284e-4, 7.584469403915106e-4, 8.273797746919942e-4, 8.238522822589245e-4, 8.176124818271291e-4, 7.992454334784238e-4, 7.992841358163139e-4, 8.090937095107109e-4]
m1_fingers = [8.048716392674519e-4, 7.969254020653935e-4, 7.609496630669229e-4, 8.179110086613296e-4, 7.868909685264484e-4, 8.255654883689081e-4, 8.14712563357271e-4, 8.148935801675448e-4, 8.25627453151255e-4, 7.833426490214644e-4, 8.304189508673288e-4, 7.910997353097662e-4, 8.630068919399537e-4, 7.844899398449633e-4, 8.061820132202503e-4, 7.883467724768157e-4, 7.718013199300832e-4, 8.15625206975026e-4, 8.202047626370348e-4, 8.335169406252039e-4, 8.146067606387072e-4, 8.177041122587655e-4, 8.371389455020702e-4, 8.179046497217516e-4, 8.15708605956476e-4, 8.287474095832244e-4, 8.320480763591449e-4, 7.968554761489961e-4, 8.210911040757076e-4, 8.296515617411092e-4, 7.99495959492023e-4, 8.146909305014882e-4, 8.099119948655354e-4, 8.256533223109704e-4, 7.946201267095433e-4, 8.339901869535479e-4, 7.847254279113435e-4, 7.89645898086928e-4, 8.292533258262846e-4, 8.076823174885568e-4, 7.926384689061622e-4, 7.949663324597778e-4, 8.398163586534717e-4, 8.186749429302219e-4, 7.730220839660996e-4, 8.440615227948405e-4, 8.207801586877055e-4, 8.277808280900637e-4, 8.03699088711772e-4, 7.913406043901436e-4]
m1_total_width = [7.913006814641022e-4, 8.068079514119975e-4, 7.989534748416571e-4, 8.1228955081869e-4, 7.903343306955302e-4, 7.946737693761974e-4, 8.142283380359328e-4, 7.952125828053769e-4, 7.902696324390834e-4, 7.705596171810325e-4, 8.126538843645781e-4, 7.912249023804552e-4, 7.940511411001772e-4, 8.055598191078484e-4, 8.074234850854456e-4, 8.13672529497711e-4, 7.875977441343662e-4, 8.040624712555844e-4, 8.017406600857035e-4, 7.792381720353736e-4, 8.274481075365436e-4, 8.289049637804635e-4, 8.065318898100304e-4, 8.226913223401688e-4, 7.865558033281761e-4, 8.100496616397501e-4, 7.773748928456836e-4, 7.98739213959454e-4, 8.091310023273512e-4, 7.98728517546976e-4, 8.307112763178415e-4, 8.10864166594899e-4, 7.994412809911866e-4, 7.850763019074392e-4, 7.783762524751214e-4, 7.908004784066558e-4, 8.031907959367979e-4, 8.143297814233452e-4, 7.911485189182332e-4, 8.397443989629216e-4, 7.894097047626003e-4, 7.937079374056022e-4, 8.320782761276069e-4, 7.672630256033153e-4, 8.089971828448006e-4, 8.187451262588463e-4, 7.984408856906433e-4, 7.927307206265222e-4, 8.013713201198702e-4, 8.131376188867945e-4]
m3a_merged = [2.516227979987781e-4, 2.49889762023163e-4, 2.48441492259048e-4, 2.462325065038136e-4, 2.49613503187314e-4, 2.496343053574809e-4, 2.437596178584654e-4, 2.574935258323786e-4, 2.48147401596531e-4, 2.442381839097355e-4, 2.545967165987588e-4, 2.480279425795644e-4, 2.533573554380046e-4, 2.596580834805448e-4, 2.469499869463716e-4, 2.461306629663838e-4, 2.520435042003798e-4, 2.51774562176673e-4, 2.500286139670294e-4, 2.441961467692065e-4, 2.5293876306548e-4, 2.549055714941226e-4, 2.534985328958503e-4, 2.507759188677197e-4, 2.514853018137052e-4, 2.500201911956393e-4, 2.540511427863539e-4, 2.520456873880035e-4, 2.520692268905313e-4, 2.506277737888384e-4, 2.508620412684792e-4, 2.578401957784859e-4, 2.52407314676642e-4, 2.508882765311776e-4, 2.565397932234835e-4, 2.569313531601974e-4, 2.507095324170427e-4, 2.53252992336396e-4, 2.57797350542148e-4, 2.473463988860967e-4, 2.462316671893207e-4, 2.522597549434874e-4, 2.48024289792776e-4, 2.515443599663096e-4, 2.484770544454694e-4, 2.620557935932612e-4, 2.451518977286821e-4, 2.511507384600625e-4, 2.505808135821706e-4, 2.544590274923854e-4]
m3a_fingers = [2.454561309489587e-4, 2.451873267131865e-4, 2.497287353302041e-4, 2.443240957809335e-4, 2.510920051396117e-4, 2.485469493045539e-4, 2.537348088083582e-4, 2.490798493487128e-4, 2.526699896941102e-4, 2.536741176984226e-4, 2.481382463731762e-4, 2.518363823306186e-4, 2.47265532114757e-4, 2.494997186588525e-4, 2.533753613836588e-4, 2.554551721982005e-4, 2.484756420976116e-4, 2.45501560717295e-4, 2.586457214124834e-4, 2.516472182689518e-4, 2.480448415015846e-4, 2.55184375349904e-4, 2.511316204751881e-4, 2.501455913124524e-4, 2.492598780617621e-4, 2.503668769626446e-4, 2.527065888607008e-4, 2.504702353319341e-4, 2.470998711937686e-4, 2.506361908540949e-4, 2.530620118743208e-4, 2.460797737958694e-4, 2.555093559857683e-4, 2.519108518508875e-4, 2.449082541549537e-4, 2.525577731936515e-4, 2.451912728974534e-4, 2.50965445880454e-4, 2.520301892964688e-4, 2.486863745008079e-4, 2.412087743005669e-4, 2.506783149568638e-4, 2.513779049824411e-4, 2.533470570436778e-4, 2.56022612319829e-4, 2.435622974744382e-4, 2.435959477366258e-4, 2.532558244341303e-4, 2.509365689955794e-4, 2.472481224553083e-4]
m3a_total_width = [2.498945330016919e-4, 2.459146258444386e-4, 2.480747597148232e-4, 2.488844094504436e-4, 2.483056169581416e-4, 2.4539021600355e-4, 2.461015100330699e-4, 2.538772259695031e-4, 2.612559969404349e-4, 2.544620168401027e-4, 2.553807885082512e-4, 2.458656409137158e-4, 2.548244483234936e-4, 2.502956564588259e-4, 2.464866307097836e-4, 2.539212784890416e-4, 2.51301282699852e-4, 2.503197405379978e-4, 2.491121320402079e-4, 2.465317860797199e-4, 2.523422034598211e-4, 2.493700525057069e-4, 2.482845315358341e-4, 2.507562386470444e-4, 2.576779472908304e-4, 2.545144198741224e-4, 2.553670192402373e-4, 2.502620015803168e-4, 2.552663721215424e-4, 2.499648046684066e-4, 2.489736021773215e-4, 2.51950225279865e-4, 2.500700788084856e-4, 2.53943571444374e-4, 2.507034209384106e-4, 2.519246958288049e-4, 2.516792894908838e-4, 2.480101721039213e-4, 2.480031772890481e-4, 2.490612853431884e-4, 2.520978730200518e-4, 2.548432762372183e-4, 2.525097237723421e-4, 2.51946655680662e-4, 2.474205810737602e-4, 2.535489562136839e-4, 2.475284886070302e-4, 2.504755767737572e-4, 2.558162514428794e-4, 2.532924629753998e-4]
m5a_merged = [1.960226606812724e-5, 1.969872287515672e-5, 2.071860606410979e-5, 2.072319858516334e-5, 1.868925327705526e-5, 1.915560185723579e-5, 1.807131646993591e-5, 2.017638911562536e-5, 1.873734831788799e-5, 1.794725893127479e-5, 1.850679468480727e-5, 2.090704683897944e-5, 1.996716011636555e-5, 1.961911553584848e-5, 2.174640944239796e-5, 1.898303444499393e-5, 1.85087132549026e-5, 2.322976142083918e-5, 1.857135176586231e-5, 1.983577903802002e-5, 1.939844899677412e-5, 1.834117643680078e-5, 2.185107036160958e-5, 2.083452200512224e-5, 1.985749353038396e-5, 2.078317552100476e-5, 1.977907540165469e-5, 2.217160990001729e-5, 1.989790004640508e-5, 1.909504996966838e-5, 1.95128575338592e-5, 2.076481203160552e-5, 2.167912495089699e-5, 1.941331382032067e-5, 2.017608464034877e-5, 2.068656370017227e-5, 1.824893801820934e-5, 2.008224514938282e-5, 2.015699640200985e-5, 1.957571403775251e-5, 2.178205295252835e-5, 1.907363859389184e-5, 1.909540128403574e-5, 1.859379627434325e-5, 1.891815767468032e-5, 1.885121057865289e-5, 1.736577407257002e-5, 1.959429703918616e-5, 2.035291832436746e-5, 1.797442319884275e-5]
m5a_fingers = [2.006511250260499e-5, 1.787450491231614e-5, 1.867872031011868e-5, 2.080622164249077e-5, 1.999412908167304e-5, 1.894829903567336e-5, 2.078980023461361e-5, 2.073205706952042e-5, 1.723163292951862e-5, 2.063891368386025e-5, 1.935562217706115e-5, 1.854650162347316e-5, 1.960535486018747e-5, 2.176351904869872e-5, 1.88402061394072e-5, 1.923979344418134e-5, 2.25265047284302e-5, 2.053725026096315e-5, 1.968385208398404e-5, 1.790074811408972e-5, 1.78184580037757e-5, 1.732808259480995e-5, 1.794014848866465e-5, 1.867780751051498e-5, 1.870076939912467e-5, 2.180415805070994e-5, 2.003609044187683e-5, 2.035762248109784e-5, 2.070786926656109e-5, 1.854223244446458e-5, 2.161390360854668e-5, 1.918713023686073e-5, 2.130681756976798e-5, 1.875630883944835e-5, 1.95999812424223e-5, 1.911697235211897e-5, 1.985632572799271e-5, 2.128561111068225e-5, 1.842163775074568e-5, 1.861527107630857e-5, 1.990042520191556e-5, 2.006439118779242e-5, 1.96756184396448e-5, 1.995866904535605e-5, 1.898168812992885e-5, 1.969827314184016e-5, 2.072533538276505e-5, 1.849170478392505e-5, 1.835836786990381e-5, 1.983689841341752e-5]
m5a_total_width = [1.820954631807491e-5, 1.805544155861639e-5, 1.841497641331177e-5, 2.251719491632408e-5, 1.841991982502646e-5, 2.1061482290953e-5, 1.752813550675875e-5, 1.939522718545552e-5, 2.098427838139599e-5, 2.210969938990556e-5, 1.932688211433997e-5, 1.975140050306488e-5, 1.827429614730414e-5, 1.972898586978002e-5, 1.901262303538511e-5, 2.120109095969658e-5, 1.919181888367441e-5, 1.86034947071154e-5, 2.000889248405472e-5, 2.067404223704376e-5, 2.007587510544692e-5, 1.869703366299581e-5, 1.937415742383954e-5, 2.040205452660468e-5, 1.669237166112593e-5, 2.085369090025838e-5, 2.159376425442047e-5, 2.173142312629755e-5, 2.088491112458863e-5, 2.063914361320925e-5, 1.909107573672564e-5, 1.984856583232397e-5, 2.128193810665025e-5, 2.05052583882679e-5, 1.951138679989924e-5, 1.870761780915775e-5, 1.954239187316412e-5, 1.992843287210166e-5, 1.908801078228262e-5, 2.026374762004179e-5, 2.059620928900833e-5, 2.141299532358067e-5, 2.092443306349768e-5, 1.792846707924286e-5, 1.928670082681962e-5, 1.906676665059098e-5, 1.801779660270519e-5, 1.960884683950906e-5, 1.815420191987258e-5, 2.081597714907214e-5]
m3_merged = [2.775134286627789e-4, 2.980095469217459e-4, 2.556317670988906e-4, 2.531834969758118e-4, 2.981911914819446e-4, 2.824355960529268e-4, 2.658865417614342e-4, 2.674397694565622e-4, 2.853750150162704e-4, 2.823983243525618e-4, 2.620194564336153e-4, 2.868229885620577e-4, 2.810107565209274e-4, 2.745115911365059e-4, 2.922924133100524e-4, 2.821032836562709e-4, 2.935434916162549e-4, 2.783080348381373e-4, 2.634980730207293e-4, 2.831825496573126e-4, 2.42098594566309e-4, 2.706192515224415e-4, 2.685090921358546e-4, 2.848137203285972e-4, 2.633393141507068e-4, 2.791945598445422e-4, 2.820804968490798e-4, 2.471451415273773e-4, 2.609395252642643e-4, 3.005680192798565e-4, 2.807455875454834e-4, 2.803299248249347e-4, 2.573773938719659e-4, 2.91798036477553e-4, 2.837626726554243e-4, 2.955659959081036e-4, 2.782842325096957e-4, 2.61545356424836e-4, 2.978729623744347e-4, 2.765450791459012e-4, 2.68345779664253e-4, 2.682410261786727e-4, 2.894778138738396e-4, 2.80177655659769e-4, 2.598774866878484e-4, 2.551982978989675e-4, 2.713688140083548e-4, 2.548835541674455e-4, 3.009984266660326e-4, 2.708002548741095e-4]
m3_fingers = [2.625107711261877e-4, 2.531692955585405e-4, 2.667345335534907e-4, 2.899829756424638e-4, 2.937157435465264e-4, 2.934708688416554e-4, 2.648747210508666e-4, 2.851661110889227e-4, 2.855005473112494e-4, 2.660295057611006e-4, 2.650718895356799e-4, 2.776337214360249e-4, 2.652235895505527e-4, 2.685431838819335e-4, 2.619658806397168e-4, 2.471231305025134e-4, 2.606793853905456e-4, 2.772930298594184e-4, 2.818732858702704e-4, 2.633669270101537e-4, 2.949743803355442e-4, 2.895414813338312e-4, 2.811430041059215e-4, 2.816314338118103e-4, 2.936189154951335e-4, 2.904539030417728e-4, 2.648057912709653e-4, 2.620540056717073e-4, 2.769618387472514e-4, 2.513781234603565e-4, 2.71045952688672e-4, 2.811504864004555e-4, 2.8138490692119e-4, 2.767914776424414e-4, 2.942712140857062e-4, 2.705342364006554e-4, 2.667061057658494e-4, 2.659082887854942e-4, 2.904084128159366e-4, 2.82171469148728e-4, 2.972520138801865e-4, 2.671750719289538e-4, 2.630645809553883e-4, 2.930555282088659e-4, 2.562242929283684e-4, 2.845701341910901e-4, 2.875291841226389e-4, 2.60925871630565e-4, 2.585893151185875e-4, 2.73373783171417e-4]
m3_total_width = [2.839701326481092e-4, 2.718925230108804e-4, 2.821434631188058e-4, 2.824243105516988e-4, 2.586566300981641e-4, 2.797607382624967e-4, 2.804435565584296e-4, 2.740483112443348e-4, 2.634515038866803e-4, 2.803108329609283e-4, 2.776030563487186e-4, 2.793137621092401e-4, 2.733354638066454e-4, 2.902665416307793e-4, 2.761708473169033e-4, 2.731212481753564e-4, 2.757293855005505e-4, 2.758267600260211e-4, 2.920183424429124e-4, 2.876315939926433e-4, 2.685539003363657e-4, 2.626132063197339e-4, 2.709741971659574e-4, 2.643187782912781e-4, 2.688610572255667e-4, 2.493080174669204e-4, 2.5335467766327e-4, 2.860158258602419e-4, 2.59888810301645e-4, 2.843689686898576e-4, 2.72400143757956e-4, 2.867405960332581e-4, 2.605247400112587e-4, 2.566099810090983e-4, 2.759286466889888e-4, 2.809249435837824e-4, 2.838524860159231e-4, 2.656850011056588e-4, 2.795117089154919e-4, 2.549417496536532e-4, 2.758393912298818e-4, 2.766921616905726e-4, 2.963043668119669e-4, 2.885311312566252e-4, 2.577573658540666e-4, 2.676417986348656e-4, 2.55856216137329e-4, 2.582558577149119e-4, 2.771878962779528e-4, 2.723817577453824e-4]
load_collapsed = [5.395362961453515e-4, 5.409223589152301e-4, 5.440359125029326e-4, 5.478717475071587e-4, 5.365981419558491e-4, 5.446026026208611e-4, 5.413207164576411e-4, 5.470599781364077e-4, 5.453286136757884e-4, 5.444553064224006e-4, 5.412175170105699e-4, 5.459628168372199e-4, 5.416026146057296e-4, 5.434456747944738e-4, 5.443405405125418e-4, 5.391457578625691e-4, 5.468075986547472e-4, 5.41535348650396e-4, 5.402589487340931e-4, 5.386010655348134e-4, 5.405112658533745e-4, 5.434229777863259e-4, 5.409318422137238e-4, 5.453225428862923e-4, 5.401271134804764e-4, 5.41347006007345e-4, 5.409924482196321e-4, 5.449329980568851e-4, 5.404127833572719e-4, 5.412370184207371e-4, 5.387754392638805e-4, 5.475260417249911e-4, 5.429586608170361e-4, 5.438441920357223e-4, 5.448465717502321e-4, 5.4296594737889e-4, 5.428179082754697e-4, 5.40272375398762e-4, 5.350697546707417e-4, 5.395431552329133e-4, 5.394002098693257e-4, 5.404063177437551e-4, 5.427926580558878e-4, 5.445814354314571e-4, 5.434129867476489e-4, 5.460771482393156e-4, 5.410278135352525e-4, 5.417485704581615e-4, 5.456143489309812e-4, 5.387353460714617e-4, 5.431153479667633e-4, 5.40171999707767e-4, 5.41704933970405e-4, 5.379105326304284e-4, 5.420544849560616e-4, 5.379416557403371e-4, 5.431331546892904e-4, 5.421979363115781e-4, 5.442038501216884e-4, 5.358607034060964e-4, 5.357807869768444e-4, 5.440394774779006e-4, 5.428187672834595e-4, 5.412754475255799e-4, 5.408518567846243e-4, 5.45215221260234e-4, 5.378498524689912e-4, 5.425913331168625e-4, 5.396742409064792e-4, 5.420567583482028e-4, 5.425954775557101e-4, 5.457206625416738e-4, 5.46930500864809e-4, 5.438493650114229e-4, 5.437561131109714e-4]
load_segments = [5.359159898274818e-4, 5.468897302863887e-4, 5.380328950160551e-4, 5.389341792617908e-4, 5.400385714265793e-4, 5.42281745639063e-4, 5.396569347017321e-4, 5.394485725205775e-4, 5.382378506419219e-4, 5.445243434728103e-4, 5.441166824548607e-4, 5.446654264977813e-4, 5.407408675111303e-4, 5.374348900058987e-4, 5.449087292860658e-4, 5.411389081204018e-4, 5.43982856061824e-4, 5.453766558802461e-4, 5.418489279268301e-4, 5.407099700644388e-4, 5.400495464654501e-4, 5.409648199518405e-4, 5.453656978970586e-4, 5.414383448510696e-4, 5.442277158805367e-4, 5.423361182259889e-4, 5.429163997481695e-4, 5.433295288290244e-4, 5.364755786891467e-4, 5.393223390297713e-4, 5.39163916570648e-4, 5.40939717522726e-4, 5.38915084204776e-4, 5.422249991315908e-4, 5.40470525080404e-4, 5.417521320144822e-4, 5.419907754983938e-4, 5.400035007701379e-4, 5.388432501378382e-4, 5.409164703555e-4, 5.361388639996897e-4, 5.396838217638228e-4, 5.406022715832362e-4, 5.41840674179811e-4, 5.431428580273887e-4, 5.44432156724721e-4, 5.432072698469681e-4, 5.411349429111992e-4, 5.377453698284101e-4, 5.422220551487694e-4, 5.394049440526419e-4, 5.442336769385034e-4, 5.390056360703721e-4, 5.376301202080214e-4, 5.417351919795727e-4, 5.412008117619896e-4, 5.344256605416126e-4, 5.406067979005572e-4, 5.398630433107038e-4, 5.417457138319134e-4, 5.41259468704848e-4, 5.415174219125171e-4, 5.414970497854485e-4, 5.389796725850035e-4, 5.379972843767011e-4, 5.407330670926525e-4, 5.44282643077168e-4, 5.390944600156336e-4, 5.376476705195796e-4, 5.352424315332449e-4, 5.430447226565313e-4, 5.456404189850342e-4, 5.430202363350956e-4, 5.455861130162429e-4, 5.452925797022057e-4]
