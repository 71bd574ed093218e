# ngspice's currents in A for the deck of this name in tests/forms.rs, written by
# `READINGS=write cargo test --release --locked --test forms`.
deck = "7817a6d8b0969033"

[currents]
m1_merged = [8.283339047154004e-4, 7.999131256473391e-4, 7.908189104706143e-4, 7.985517958486454e-4, 7.815550845351737e-4, 8.047297920333041e-4, 7.788555190199054e-4, 7.864028245859189e-4, 7.838457717537495e-4, 8.017211725305229e-4, 7.962700881962437e-4, 8.172677718115418e-4, 8.052202650347118e-4, 8.098426155284666e-4, 7.889088687438317e-4, 7.841792406240999e-4, 8.267206321485587e-4, 7.841632774625296e-4, 8.078689854023602e-4, 8.085808280125506e-4, 7.837656590313768e-4, 8.126261559578685e-4, 8.062687302355653e-4, 7.860964914428725e-4, 8.158943602681878e-4, 7.85219399131204e-4, 8.027506272817175e-4, 8.17437407976962e-4, 7.957408104254104e-4, 7.755202828141905e-4, 7.721341591535036e-4, 8.050703001356296e-4, 7.689007515847279e-4, 7.86501780875748e-4, 7.9958072736383e-4, 7.905456660335652e-4, 8.167160305150301e-4, 7.82802023998691e-4, 7.763201267173281e-4, 7.86864678454291e-4, 8.186901926173218e-4, 7.996678640180277e-4, 8.270891576354633e-4, 7.66043546629569e-4, 7.76974157478294e-4, 7.915899504044865e-4, 7.969393190508656e-4, 7.543316180267934e-4, 8.003909332116588e-4, 8.161834252123357e-4]
m1_fingers = [7.739038099267345e-4, 8.198604213757975e-4, 7.696483407954608e-4, 7.989702604416192e-4, 8.018975304657124e-4, 8.028182251803434e-4, 7.686207576609594e-4, 7.859485590889555e-4, 8.140024012390432e-4, 7.993010473758902e-4, 8.065111704084332e-4, 8.125732874906151e-4, 8.058047630354441e-4, 8.111070398643568e-4, 8.036732947286282e-4, 7.849344699576224e-4, 8.251365617692307e-4, 8.048840193544994e-4, 8.245990316564748e-4, 8.0605110585499e-4, 7.971422660324468e-4, 8.073287933787199e-4, 7.917495668793243e-4, 8.112200673677638e-4, 7.923151838638808e-4, 8.022235088593673e-4, 8.181269382884927e-4, 7.907203043578618e-4, 7.835429976372817e-4, 8.309538049535662e-4, 8.34695438744551e-4, 8.033731472662422e-4, 7.915523924772131e-4, 7.93332346344355e-4, 8.270744662910497e-4, 7.924125959983454e-4, 8.028022724455453e-4, 7.815882018143028e-4, 7.939589495418644e-4, 8.223153895825109e-4, 8.163512489331136e-4, 7.94766864565092e-4, 8.16637658678572e-4, 8.248238901147655e-4, 7.841791630242723e-4, 8.323643309000664e-4, 7.948406857635846e-4, 8.325104066002429e-4, 8.494087952593855e-4, 8.095761030283543e-4]
m1_total_width = [7.96587905239593e-4, 7.926719818924233e-4, 8.045303152489081e-4, 8.23357940272551e-4, 7.908076371427597e-4, 7.882391228619112e-4, 8.13890166106751e-4, 7.95829499249695e-4, 7.998010843538184e-4, 8.024471916197318e-4, 8.444339116440436e-4, 8.055049941004255e-4, 8.095829195417792e-4, 8.029834900981359e-4, 7.994150537224964e-4, 7.919824737180614e-4, 7.985157970981926e-4, 7.969931341154646e-4, 8.115099519105662e-4, 7.850412999205747e-4, 8.012938723654939e-4, 7.978668632980523e-4, 7.960837083563488e-4, 8.06865863909767e-4, 7.906190639638266e-4, 7.875896270402305e-4, 7.813479053058736e-4, 7.927461676826564e-4, 8.101931765233938e-4, 8.097772124555092e-4, 8.123469166853581e-4, 7.721389710174942e-4, 7.785886059223646e-4, 7.821333789183593e-4, 8.047752705824807e-4, 7.963440808082811e-4, 7.904111159121874e-4, 7.938358095291309e-4, 8.041333553285845e-4, 7.680563919846561e-4, 7.912347115531237e-4, 8.071892871731323e-4, 7.905685004354623e-4, 7.875321453680306e-4, 7.934078728557004e-4, 8.031947943976381e-4, 7.980618043703369e-4, 8.246920398425617e-4, 7.915246114772734e-4, 7.916890980189939e-4]
m3a_merged = [2.461170352595354e-4, 2.427850113979509e-4, 2.57326326165614e-4, 2.490272102018097e-4, 2.539759972717479e-4, 2.461518153682937e-4, 2.510647863640109e-4, 2.584023790182799e-4, 2.509288811562774e-4, 2.467262591340329e-4, 2.486644716858596e-4, 2.434247083950465e-4, 2.584970134651664e-4, 2.514736644743353e-4, 2.533128381533752e-4, 2.471101074531003e-4, 2.534156339129429e-4, 2.513678454246146e-4, 2.419321575256768e-4, 2.521364361000242e-4, 2.456377358755132e-4, 2.479147482674186e-4, 2.52788148750252e-4, 2.51106243482551e-4, 2.53381139419348e-4, 2.529967992062968e-4, 2.558067304496633e-4, 2.508662311957351e-4, 2.533836543975911e-4, 2.491602800891411e-4, 2.403540319368611e-4, 2.495865159989376e-4, 2.472736450490585e-4, 2.542696038302927e-4, 2.513713849670758e-4, 2.457786730937703e-4, 2.478090329905112e-4, 2.471698027329064e-4, 2.459591425527687e-4, 2.605972560985707e-4, 2.457354114631556e-4, 2.501015771560998e-4, 2.427133267682326e-4, 2.486570905576822e-4, 2.511001594658162e-4, 2.453286871583367e-4, 2.526824848876688e-4, 2.521650790557502e-4, 2.478422899871713e-4, 2.40463160341927e-4]
m3a_fingers = [2.552814965036219e-4, 2.542956622077156e-4, 2.417775379962744e-4, 2.456703785403396e-4, 2.480033896378223e-4, 2.483299245426699e-4, 2.475922967347789e-4, 2.492093918999789e-4, 2.451736393380289e-4, 2.538295173048113e-4, 2.512954407565861e-4, 2.54494691415678e-4, 2.508145900711458e-4, 2.495041369102214e-4, 2.477607676152362e-4, 2.50577963142041e-4, 2.550995947443438e-4, 2.482780086031362e-4, 2.510559460555957e-4, 2.453249350441715e-4, 2.554411154254037e-4, 2.534740736897185e-4, 2.604791000330765e-4, 2.525085025603393e-4, 2.481211457682523e-4, 2.474438458744837e-4, 2.517459083775249e-4, 2.504454216585156e-4, 2.539726673432758e-4, 2.473734937530438e-4, 2.409820684109018e-4, 2.530602716036151e-4, 2.601312579422344e-4, 2.476504319553912e-4, 2.526384773398266e-4, 2.511184416855543e-4, 2.511415127194438e-4, 2.489262032368599e-4, 2.50033435105222e-4, 2.576131242411767e-4, 2.492068318700089e-4, 2.483489535430915e-4, 2.484918382560379e-4, 2.527702056935291e-4, 2.520717046767239e-4, 2.429706284268309e-4, 2.495104913150285e-4, 2.447079063265156e-4, 2.571038104354365e-4, 2.468806797233435e-4]
m3a_total_width = [2.507302483114524e-4, 2.490898798865014e-4, 2.507600075767336e-4, 2.492017704762428e-4, 2.493415218326051e-4, 2.455804473301924e-4, 2.535546340202872e-4, 2.438628171496267e-4, 2.567915757944947e-4, 2.507892062587579e-4, 2.474124332443213e-4, 2.486489591384429e-4, 2.520116587743752e-4, 2.482864922948302e-4, 2.545843697990824e-4, 2.483708659424717e-4, 2.473418427545171e-4, 2.470627741256969e-4, 2.602578971560056e-4, 2.555149656273785e-4, 2.496813014350209e-4, 2.519380948687762e-4, 2.470450145781941e-4, 2.50327879963038e-4, 2.505192115333545e-4, 2.504501788009317e-4, 2.508192320508848e-4, 2.49155979233022e-4, 2.49789786308581e-4, 2.45352469957081e-4, 2.53082579221988e-4, 2.506731643617498e-4, 2.536254402769923e-4, 2.501289425566947e-4, 2.604699500239997e-4, 2.575409523769383e-4, 2.518711509814364e-4, 2.516279417584914e-4, 2.517794965334504e-4, 2.512303194777826e-4, 2.505229400125604e-4, 2.425748673204851e-4, 2.512948008460622e-4, 2.509538272548635e-4, 2.492556246887594e-4, 2.487536352778139e-4, 2.462843779786686e-4, 2.462390912888225e-4, 2.510631175427526e-4, 2.497607076327249e-4]
m5a_merged = [1.786575949312957e-5, 1.796646261398738e-5, 1.994971117911821e-5, 1.770724978614972e-5, 1.909349692261891e-5, 1.935463646487827e-5, 1.843241466172995e-5, 1.798346284313367e-5, 1.885205228860463e-5, 1.931626024587012e-5, 1.952278290589561e-5, 1.818729869577495e-5, 1.814861423838493e-5, 1.961163125093444e-5, 1.944493860306633e-5, 1.781243923959942e-5, 1.910750880562521e-5, 2.084190109720788e-5, 1.939370400420859e-5, 1.780929771687777e-5, 1.955382295061418e-5, 2.038528919888743e-5, 2.113072193663575e-5, 1.984583792025239e-5, 1.678706319267233e-5, 1.902819493518251e-5, 1.763714003032938e-5, 1.859192550141605e-5, 1.946422845585348e-5, 1.800392942680543e-5, 1.721321802341646e-5, 2.13681318335518e-5, 2.268613075700511e-5, 1.972916607588006e-5, 2.276883163949105e-5, 1.982329640042024e-5, 1.975351055632981e-5, 2.046621885618601e-5, 1.72693140945146e-5, 1.971847812556361e-5, 1.957952233699878e-5, 1.790793402968362e-5, 2.148868867611099e-5, 2.048136948202238e-5, 2.093762600844599e-5, 2.175634310271936e-5, 1.787355628758876e-5, 2.001807243698882e-5, 2.070618374008706e-5, 1.901844976989146e-5]
m5a_fingers = [2.089156047007995e-5, 1.910825870974709e-5, 2.142319540453762e-5, 1.951517679658855e-5, 2.065116429563309e-5, 1.767710883082739e-5, 1.780002249121082e-5, 1.768640215327709e-5, 1.836939530582178e-5, 1.769146036682649e-5, 2.008179389265119e-5, 1.852410445446961e-5, 2.186185306940393e-5, 2.19811182804756e-5, 1.826629374639078e-5, 1.937411723493699e-5, 1.909887808639868e-5, 2.041195022982291e-5, 1.649582192917408e-5, 2.138200609042799e-5, 1.789537350767876e-5, 2.038252595191678e-5, 1.814958585594131e-5, 2.155152129114076e-5, 2.03981336346264e-5, 1.990726221070757e-5, 1.924240021448486e-5, 1.899747256527704e-5, 2.121970422871511e-5, 2.180724431370858e-5, 1.868053033259607e-5, 1.971462863433566e-5, 1.96201860701759e-5, 2.00624873800217e-5, 1.999359005993738e-5, 1.810629619955614e-5, 1.757750534331056e-5, 1.79399596439366e-5, 1.984286743482271e-5, 2.018210507147246e-5, 2.00460016941211e-5, 1.634567367206439e-5, 1.758368868230546e-5, 2.052314855692473e-5, 2.179010647150766e-5, 2.099227085271271e-5, 2.009588571976351e-5, 1.979348564917511e-5, 2.06895233293182e-5, 1.990714179480072e-5]
m5a_total_width = [2.032869295989434e-5, 2.207715227800673e-5, 1.943573269576077e-5, 2.029080946710799e-5, 1.879185769548385e-5, 2.127992027825022e-5, 1.866034532801032e-5, 1.890110955625295e-5, 1.923200123836542e-5, 1.704785496642932e-5, 2.082502031395313e-5, 2.050057572418416e-5, 2.146449673585873e-5, 1.909460699045604e-5, 1.898488616728158e-5, 2.146787752854012e-5, 1.984589952909108e-5, 1.953870115193462e-5, 1.920185939617482e-5, 1.858116498538228e-5, 2.029017436633133e-5, 1.811192044515273e-5, 1.894073232806565e-5, 1.693052056485084e-5, 2.005769141526486e-5, 2.042909519166507e-5, 1.998440474006592e-5, 1.900169618156665e-5, 2.036007461285894e-5, 2.085538742124804e-5, 1.728840050368042e-5, 2.169661966276108e-5, 2.072906445670791e-5, 1.963777479183516e-5, 1.891017157356831e-5, 1.955882941341754e-5, 1.77514846431857e-5, 2.045502992316806e-5, 1.867219495251243e-5, 2.041362751792775e-5, 1.908881964998808e-5, 2.038226018773268e-5, 1.77894835552599e-5, 2.293000033954263e-5, 1.95473137045753e-5, 2.200789274299508e-5, 1.930465748535126e-5, 1.909203821626789e-5, 1.951897893912643e-5, 2.322883128696909e-5]
m3_merged = [2.879653664690229e-4, 2.79398413082721e-4, 2.767934819789819e-4, 2.9080547375121e-4, 2.625464057466886e-4, 2.913163091206039e-4, 2.609200278180512e-4, 2.704061597779972e-4, 2.720810986973909e-4, 2.860521920515779e-4, 2.935179380505193e-4, 2.52027479748812e-4, 2.858135673238504e-4, 3.115446563755619e-4, 2.929063664224574e-4, 2.8473613883781e-4, 2.85748609300529e-4, 2.855786337258304e-4, 2.683117356157283e-4, 2.822728266930474e-4, 2.810890398879107e-4, 2.600154668055965e-4, 2.86805531468981e-4, 2.917062754193289e-4, 2.631552666656489e-4, 2.775275793208687e-4, 2.740852572356289e-4, 2.704332689417444e-4, 2.853433158875873e-4, 2.798743907408974e-4, 2.874385664615176e-4, 2.621197941756193e-4, 2.508301898379306e-4, 2.727093773818579e-4, 2.794613683421709e-4, 2.672651936524995e-4, 2.847599068767914e-4, 2.729841402550615e-4, 2.774495018479095e-4, 2.318899852806477e-4, 3.12079462521847e-4, 2.779176967028785e-4, 2.788477357191232e-4, 2.743645625941371e-4, 2.543800874357516e-4, 2.754264456985844e-4, 3.057368226547508e-4, 2.660178359162324e-4, 2.740821380802227e-4, 2.574955391614064e-4]
m3_fingers = [2.849465517580259e-4, 2.647789329611287e-4, 2.570618430438772e-4, 2.858172532647536e-4, 2.711323708684925e-4, 2.736461040581707e-4, 2.75706485140307e-4, 2.834432167338474e-4, 2.941058340709055e-4, 2.735580245932373e-4, 2.839267510572167e-4, 2.779001138740259e-4, 2.626535052737307e-4, 2.684806516256855e-4, 2.88713007555931e-4, 2.717307922422141e-4, 2.731315805684295e-4, 2.660737619902022e-4, 2.731253089248535e-4, 2.73343979229821e-4, 2.536490956000469e-4, 2.628529152364639e-4, 2.743006869392155e-4, 2.755243331247874e-4, 2.827344348848258e-4, 2.786237027861786e-4, 2.794734487816426e-4, 2.873015768038896e-4, 2.89337639404974e-4, 2.814980554718682e-4, 2.577939698113034e-4, 2.768767601635629e-4, 2.639821937198694e-4, 2.928100118624703e-4, 2.817248418695364e-4, 2.661683402286376e-4, 2.761257407873363e-4, 2.678238835884979e-4, 2.720861322930666e-4, 2.545291447519915e-4, 2.935487364356046e-4, 2.734435201523916e-4, 2.95746314211396e-4, 2.821898930602806e-4, 2.844515365690997e-4, 2.854325587662021e-4, 2.605232683777041e-4, 2.569072971608487e-4, 2.904817168297366e-4, 2.536921579405355e-4]
m3_total_width = [2.616946767312056e-4, 2.815455880952888e-4, 2.622340063165862e-4, 2.543832287685566e-4, 2.753780450446275e-4, 2.643775788881697e-4, 2.554200828037423e-4, 2.543216353599609e-4, 2.53900394711154e-4, 2.81860579914639e-4, 2.721624010187385e-4, 2.752766475150048e-4, 2.766574647576625e-4, 2.71825249390345e-4, 2.789771445475542e-4, 2.628774513711574e-4, 2.893898234478109e-4, 2.666837346917694e-4, 2.690973410623132e-4, 2.789978830433082e-4, 2.624972912453893e-4, 2.74301781458125e-4, 2.759896913448745e-4, 2.830657209749177e-4, 2.600033924471667e-4, 2.59110938358259e-4, 2.71160634630202e-4, 2.550988733715787e-4, 2.773920633409588e-4, 2.572282163746387e-4, 2.674368868615107e-4, 2.792802147623674e-4, 2.777029572358092e-4, 2.828954295011898e-4, 2.762921069174029e-4, 2.818685545528943e-4, 2.615869527946013e-4, 2.611975629144281e-4, 2.824813987364061e-4, 2.820420415312885e-4, 2.943641748926196e-4, 2.737617249381485e-4, 2.785993112302543e-4, 2.635069734111817e-4, 2.634867761084903e-4, 2.904408801698288e-4, 2.927719364962389e-4, 2.580819078889518e-4, 2.686649366536453e-4, 2.796846373347706e-4]
load_collapsed = [5.398747015184224e-4, 5.423217403134339e-4, 5.421016067116008e-4, 5.446282610103853e-4, 5.437364165541969e-4, 5.467936218810782e-4, 5.419088663272953e-4, 5.488912183211625e-4, 5.485577765496491e-4, 5.438491966063552e-4, 5.355986095934712e-4, 5.369296148786118e-4, 5.417997681585185e-4, 5.416098800781199e-4, 5.427291605238777e-4, 5.481875404508008e-4, 5.386191102574184e-4, 5.392029474454441e-4, 5.433777025428688e-4, 5.444077718990137e-4, 5.434100072114201e-4, 5.409253855919033e-4, 5.476619997974441e-4, 5.387433507118428e-4, 5.392782381014732e-4, 5.40351112194859e-4, 5.418515684810082e-4, 5.453159271454344e-4, 5.416293938000638e-4, 5.373047034562678e-4, 5.379572509305597e-4, 5.419859373663322e-4, 5.401515232045517e-4, 5.445327782636622e-4, 5.390635713298231e-4, 5.426247737300716e-4, 5.428055507794294e-4, 5.42658294517856e-4, 5.387466824981896e-4, 5.411550568195506e-4, 5.400725213042523e-4, 5.388268689733577e-4, 5.432213372963679e-4, 5.415136467565862e-4, 5.391438502436868e-4, 5.371502194830569e-4, 5.44422306508946e-4, 5.430442116330231e-4, 5.4187988658147e-4, 5.393751962286253e-4, 5.461490795526797e-4, 5.370838663600747e-4, 5.447574921061404e-4, 5.388033650190749e-4, 5.477556720873689e-4, 5.438419825822965e-4, 5.401646082484335e-4, 5.396052810052038e-4, 5.444872814329843e-4, 5.399095721577013e-4, 5.422694687742396e-4, 5.464470473720284e-4, 5.433082817452167e-4, 5.414025215966095e-4, 5.411399376565873e-4, 5.441323700054457e-4, 5.396594284690498e-4, 5.408722090995688e-4, 5.446172434070834e-4, 5.441819079863297e-4, 5.373073612799928e-4, 5.434428910504052e-4, 5.454603866111435e-4, 5.434992056985999e-4, 5.40561547193244e-4]
load_segments = [5.397338733178908e-4, 5.427323055220215e-4, 5.394347876866296e-4, 5.419501354825412e-4, 5.378831182156554e-4, 5.457525960471665e-4, 5.384536304865808e-4, 5.427792103645385e-4, 5.397084802624061e-4, 5.377502161985695e-4, 5.39210029048158e-4, 5.413204528360305e-4, 5.433848921410356e-4, 5.381159689222884e-4, 5.38935820919767e-4, 5.398455248958184e-4, 5.41604065821058e-4, 5.427346132575797e-4, 5.379723351171123e-4, 5.398277713582963e-4, 5.438460544110249e-4, 5.370010881256201e-4, 5.389663722913732e-4, 5.379828326642702e-4, 5.451508727842905e-4, 5.40736361111939e-4, 5.392404448782279e-4, 5.385955088354211e-4, 5.436437331531041e-4, 5.388671200113326e-4, 5.387416251823318e-4, 5.369235063623218e-4, 5.442219229699272e-4, 5.430883809768375e-4, 5.371920219969933e-4, 5.417762777585461e-4, 5.36097755861116e-4, 5.435596208784657e-4, 5.403667566163742e-4, 5.37334049343273e-4, 5.488714434377998e-4, 5.416974339956596e-4, 5.389838069093447e-4, 5.474541718035464e-4, 5.355950953844293e-4, 5.384047294908142e-4, 5.451371534122978e-4, 5.367903880919914e-4, 5.398768281428268e-4, 5.427538436346344e-4, 5.408765556953951e-4, 5.438688685949281e-4, 5.39252499564491e-4, 5.403142479745507e-4, 5.393741077825073e-4, 5.431306287639603e-4, 5.377566893084579e-4, 5.350254730771414e-4, 5.378163136484856e-4, 5.397897012444502e-4, 5.417290783814865e-4, 5.43766951619444e-4, 5.390141226126119e-4, 5.394207299710893e-4, 5.353834318158335e-4, 5.378132203734676e-4, 5.420616312072496e-4, 5.429670701378245e-4, 5.398104404044854e-4, 5.416226341096869e-4, 5.398869416301175e-4, 5.442674262689101e-4, 5.421500109724711e-4, 5.419033520468255e-4, 5.360280319219243e-4]
