use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use kabquadsizer::cells::{biquad, caparray, clkgen};
use kabquadsizer::circuit::Description;
use kabquadsizer::layout::microns;
use kabquadsizer::ratios::cmfb::CmfbSizes;
use kabquadsizer::ratios::{self, SearchError};
use kabquadsizer::sizing::block::{self, BlockPrediction};
use kabquadsizer::sizing::predictions::{self, Parasitics};
use kabquadsizer::sizing::switches::{self, SwitchSizing};
use kabquadsizer::{cells, gmid, lut, ron, sizing, spec, views};

#[derive(Parser)]
#[command(
    name = "kabquadsizer",
    version,
    about = "Sizes a switched-capacitor biquad on SKY130 and writes its views"
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Draw every cell and write its SPICE, GDS and LEF views
    Build {
        /// Folder that receives spice/, gds/ and lef/
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// Override a cell parameter, such as tgate.wn=0.5 (microns)
        #[arg(long = "set", value_name = "KEY=VALUE")]
        set: Vec<String>,
        /// Specification whose design sizes the ota; without it the ota is not written
        #[arg(long)]
        spec: Option<PathBuf>,
        /// Folder of the gm/ID tables that `lut` writes
        #[arg(long, default_value = "build/lut")]
        lut: PathBuf,
        /// Limits file whose [[corner]] tables give the corners, by default the corners of
        /// signoff/biquad.limits.toml that were built into the tool
        #[arg(long)]
        limits: Option<PathBuf>,
    },
    /// Size the capacitors of a specification in whole units and write <design>/ratios.toml
    Ratios {
        /// Specification file, such as designs/bp1k.toml
        spec: PathBuf,
        /// Folder that receives <design>/ratios.toml
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Size the OTA and the switches for a specification's design and write <design>/ota.toml,
    /// <design>/predictions.toml and <design>/switches.toml
    Size {
        /// Specification file, such as designs/bp1k.toml
        spec: PathBuf,
        /// Folder of the gm/ID tables that `lut` writes
        #[arg(long, default_value = "build/lut")]
        lut: PathBuf,
        /// Limits file whose [[corner]] tables give the corners, by default the corners of
        /// signoff/biquad.limits.toml that were built into the tool
        #[arg(long)]
        limits: Option<PathBuf>,
        /// Folder that receives the files of <design>
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Sweep nfet_01v8, pfet_01v8 and the unit tgate in ngspice at every corner and write their tables
    Lut {
        /// Limits file whose [[corner]] tables give the corners, by default the corners of
        /// signoff/biquad.limits.toml that were built into the tool
        #[arg(long)]
        limits: Option<PathBuf>,
        /// Folder that receives the tables and the ngspice run folders
        #[arg(long, default_value = "build/lut")]
        out: PathBuf,
        /// ngspice processes run at once, by default one per processor
        #[arg(long)]
        jobs: Option<usize>,
        /// ngspice binary
        #[arg(long, default_value = "ngspice")]
        ngspice: PathBuf,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match cli.command {
        Command::Build {
            out,
            set,
            spec,
            lut,
            limits,
        } => {
            let mut params = cells::CellParams::default();
            for assignment in &set {
                if let Err(error) = params.set(assignment) {
                    eprintln!("error: {error}");
                    return ExitCode::from(2);
                }
            }
            let mut reports = Vec::new();
            let mut drawn = match cells::all(&params) {
                Ok(drawn) => drawn,
                Err(error) => {
                    eprintln!("error: {error}");
                    return ExitCode::from(2);
                }
            };
            if let Some(spec) = spec {
                let sized = match size_design(&spec, &lut, limits.as_deref(), &params) {
                    Ok(sized) => sized,
                    Err(code) => return code,
                };
                // the arrays and the cmfb instance the drawn mimunit, which the ratios assume
                let unit = &sized.spec.unit;
                if params.mimunit.side != unit.width || params.mimunit.side != unit.length {
                    eprintln!(
                        "error: {}: the specification's unit is {} um, and the drawn mimunit is {} um (--set mimunit.side={})",
                        sized.spec.design,
                        microns(unit.width),
                        microns(params.mimunit.side),
                        microns(unit.width)
                    );
                    return ExitCode::from(1);
                }
                let switches = &sized.switches;
                let refresh = switches.switch("Cr").expect("Cr is always switched");
                let tgate = &params.tgate;
                if tgate.wn < refresh.nfet_width_nm() || tgate.wp < refresh.pfet_width_nm() {
                    eprintln!(
                        "error: {}: the switches of Cr need nfet {} um and pfet {} um (fingers {}), and the drawn tgate has nfet {} um and pfet {} um",
                        sized.spec.design,
                        microns(refresh.nfet_width_nm()),
                        microns(refresh.pfet_width_nm()),
                        refresh.fingers,
                        microns(tgate.wn),
                        microns(tgate.wp)
                    );
                    return ExitCode::from(1);
                }
                let bias = match &sized.evaluation.bias {
                    Ok(bias) => bias,
                    Err(error) => {
                        eprintln!("error: {}: {error}", sized.spec.design);
                        return ExitCode::from(1);
                    }
                };
                for view in [cells::ota(&sized.evaluation.sizes), cells::bias(bias)] {
                    match view {
                        Ok(view) => drawn.push(view),
                        Err(error) => {
                            eprintln!("error: {error}");
                            return ExitCode::from(1);
                        }
                    }
                }
                match draw_block(&sized, switches, &drawn, &lut) {
                    Ok(block) => drawn.extend(block),
                    Err(code) => return code,
                }
                reports.push(sized.predictions_view());
                reports.push(switches_view(&sized.spec, switches));
            }
            let mut rendered = match views::render(&drawn) {
                Ok(rendered) => rendered,
                Err(error) => {
                    eprintln!("error: {error}");
                    return ExitCode::from(1);
                }
            };
            rendered.extend(reports);
            if let Err(error) = views::write(&out, &rendered) {
                eprintln!("error: writing into {}: {error}", out.display());
                return ExitCode::from(1);
            }
            for view in &rendered {
                println!("{}", out.join(&view.path).display());
            }
            ExitCode::SUCCESS
        }
        Command::Ratios { spec, out } => ratios_command(&spec, &out),
        Command::Size { spec, lut, limits, out } => size_command(&spec, &lut, limits.as_deref(), &out),
        Command::Lut {
            limits,
            out,
            jobs,
            ngspice,
        } => lut_command(limits.as_deref(), &out, jobs, &ngspice),
    }
}

fn lut_command(limits: Option<&Path>, out: &Path, jobs: Option<usize>, ngspice: &Path) -> ExitCode {
    let jobs = match jobs {
        Some(0) => {
            eprintln!("error: --jobs 0: at least one ngspice process must run");
            return ExitCode::from(2);
        }
        Some(jobs) => jobs,
        None => std::thread::available_parallelism().map_or(1, |count| count.get()),
    };
    let corners = match read_corners(limits) {
        Ok(corners) => corners,
        Err(code) => return code,
    };
    let written = gmid::Kit::from_env().and_then(|kit| lut::sweep_all(&corners, &kit, out, jobs, ngspice));
    match written {
        Ok(tables) => {
            for table in tables {
                println!("{}", table.display());
            }
            ExitCode::SUCCESS
        }
        Err(error) => {
            eprintln!("error: {error}");
            ExitCode::from(1)
        }
    }
}

fn ratios_command(path: &Path, out: &Path) -> ExitCode {
    let spec = match spec::read(path) {
        Ok(spec) => spec,
        Err(error) => {
            eprintln!("error: {error}");
            return ExitCode::from(2);
        }
    };
    let design = match ratios::design(&spec) {
        Ok(design) => design,
        Err(error) => {
            eprintln!("error: {}", design_error(&spec, &error));
            return ExitCode::from(1);
        }
    };
    let view = views::View {
        path: PathBuf::from(&spec.design).join("ratios.toml"),
        bytes: ratios::ratios_toml(&spec, &design).into_bytes(),
    };
    if let Err(error) = views::write(out, std::slice::from_ref(&view)) {
        eprintln!("error: writing into {}: {error}", out.display());
        return ExitCode::from(1);
    }
    print!("{}", ratios::table(&spec, &design));
    println!("{}", out.join(&view.path).display());
    ExitCode::SUCCESS
}

/// The one line that refuses a specification without a design.
fn design_error(spec: &spec::Specification, error: &SearchError) -> String {
    match error {
        SearchError::NoDesign { closest } => {
            let closest = match closest {
                Some(design) => format!(
                    ", the closest rounding has {} units and gives f0 {:.2} Hz, Q {:.4} and {:+.3} dB",
                    design.total(),
                    design.figures.f0_hz,
                    design.figures.q,
                    design.figures.gain_db
                ),
                None => String::new(),
            };
            format!(
                "{}: no whole-unit design of at most {} units meets f0 and Q within {} % and the gain within {} dB{closest}",
                spec.design,
                ratios::MAX_TOTAL_UNITS,
                100.0 * ratios::F0_TOLERANCE,
                ratios::GAIN_TOLERANCE_DB
            )
        }
        SearchError::Clips {
            peak_v,
            largest_full_scale_v,
        } => format!(
            "{}: V1 peaks at ±{:.3} V for each half at {:.0} mVpp, past the OTA's ±{} V swing; the largest full scale that fits is {:.0} mVpp, or v1_scaling = true scales C4 and C8",
            spec.design,
            peak_v,
            spec.full_scale_v * 1000.0,
            ratios::V1_SWING_V,
            (largest_full_scale_v * 1000.0).floor()
        ),
        SearchError::ScaledPastLimit { scale, total } => format!(
            "{}: V1 fits the swing only with C4 and C8 {scale} times larger, which takes {total} units, more than {}",
            spec.design,
            ratios::MAX_TOTAL_UNITS
        ),
    }
}

/// The corners of a limits file, or those built into the tool.
fn read_corners(limits: Option<&Path>) -> Result<Vec<spec::corners::Corner>, ExitCode> {
    match limits {
        Some(path) => spec::corners::read(path).map_err(|error| {
            eprintln!("error: {error}");
            ExitCode::from(2)
        }),
        None => Ok(spec::corners::built_in()),
    }
}

fn switches_view(spec: &spec::Specification, switches: &SwitchSizing) -> views::View {
    views::View {
        path: PathBuf::from(&spec.design).join("switches.toml"),
        bytes: switches.toml(&spec.design).into_bytes(),
    }
}

/// The switches of a design's switched capacitors and the CMFB's Cr, from the tgate tables.
fn size_switches(
    spec: &spec::Specification,
    design: &ratios::Design,
    cmfb: &CmfbSizes,
    lut: &Path,
    corners: &[spec::corners::Corner],
) -> Result<SwitchSizing, ExitCode> {
    let tables = ron::load_all(lut, corners).map_err(|error| {
        eprintln!("error: {error}");
        ExitCode::from(1)
    })?;
    let capacitors = switches::switched_capacitors(design, cmfb);
    switches::size(
        &capacitors,
        &spec.unit,
        &tables,
        spec.clock_hz,
        &sizing::Requirements::default(),
    )
    .map_err(|error| {
        eprintln!("error: {}: {error}", spec.design);
        ExitCode::from(1)
    })
}

/// The arrays, the clock generator sized for the switches' gates at every corner, and the block
/// that holds them with the cells already drawn.
fn draw_block(
    sized: &Sized,
    switches: &SwitchSizing,
    drawn: &[cells::CellView],
    lut: &Path,
) -> Result<Vec<cells::CellView>, ExitCode> {
    let failed = |error: &dyn std::fmt::Display| {
        eprintln!("error: {}: {error}", sized.spec.design);
        ExitCode::from(1)
    };
    let placements = [caparray::OA1_CAPACITORS, caparray::OA2_CAPACITORS]
        .map(|indexes| caparray::place(&caparray::members(&sized.design, &indexes)));
    let [Ok(oa1), Ok(oa2)] = placements else {
        let error = placements
            .into_iter()
            .find_map(Result::err)
            .expect("one placement failed");
        return Err(failed(&error));
    };
    let placements = [oa1, oa2];
    let arrays = biquad::ARRAYS
        .iter()
        .zip(&placements)
        .map(|(name, placement)| caparray::caparray(name, placement, &sized.spec.unit))
        .collect::<Result<Vec<_>, _>>()
        .map_err(|error| failed(&error))?;

    // the switches and both cmfbs load the phase lines
    let block = biquad::biquad(&sized.design, switches, &placements).map_err(|error| failed(&error))?;
    let inner: Vec<&Description> = drawn.iter().map(|view| &view.description).collect();
    let gates = biquad::tgate_gates(&block.description, &inner);
    let heaviest = clkgen::PHASES
        .iter()
        .map(|phase| gates.get(*phase).copied().unwrap_or(0))
        .max()
        .unwrap_or(0);
    let tables = ron::load_all(lut, &sized.corners).map_err(|error| failed(&error))?;
    let sizes = clkgen::size(&sized.library, &tables, heaviest).map_err(|error| failed(&error))?;
    let clkgen = clkgen::clkgen(&sizes).map_err(|error| failed(&error))?;

    let mut views = vec![clkgen];
    views.extend(arrays);
    views.push(block);
    Ok(views)
}

/// A specification's capacitor design, its switches, the OTA sized for its loads, and the predictions of its loops.
struct Sized {
    spec: spec::Specification,
    design: ratios::Design,
    switches: SwitchSizing,
    corners: Vec<spec::corners::Corner>,
    loads: [sizing::Load; 2],
    requirements: sizing::Requirements,
    evaluation: sizing::Evaluation,
    parasitics: Parasitics,
    predictions: Vec<predictions::CornerPredictions>,
    block: Vec<BlockPrediction>,
    /// V1's peak for each half at the specification's full scale, V
    v1_peak: f64,
    library: gmid::Library,
}

impl Sized {
    fn predictions_view(&self) -> views::View {
        views::View {
            path: PathBuf::from(&self.spec.design).join("predictions.toml"),
            bytes: (predictions::predictions_toml(&self.spec.design, &self.parasitics, &self.predictions)
                + &block::block_toml(&self.block))
                .into_bytes(),
        }
    }
}

/// The OTA is sized for the loads of the design and of the CMFB that is drawn with it, and its loops
/// are predicted with the wiring of the drawn ota and cmfb.
fn size_design(path: &Path, lut: &Path, limits: Option<&Path>, params: &cells::CellParams) -> Result<Sized, ExitCode> {
    let cmfb = &params.cmfb;
    let spec = spec::read(path).map_err(|error| {
        eprintln!("error: {error}");
        ExitCode::from(2)
    })?;
    let corners = read_corners(limits)?;
    let design = ratios::design(&spec).map_err(|error| {
        eprintln!("error: {}", design_error(&spec, &error));
        ExitCode::from(1)
    })?;
    // the switches first: a capacitor that no switch charges in a phase needs no OTA
    let switches = size_switches(&spec, &design, cmfb, lut, &corners)?;
    let library = gmid::Library::load(lut, &corners).map_err(|error| {
        eprintln!("error: {error}");
        ExitCode::from(1)
    })?;
    let loads = sizing::oa2_loads(&design, &spec.unit, cmfb);
    let evaluation =
        sizing::size(&library, &corners, &loads, &spec.unit, &sizing::Requirements::default()).map_err(|error| {
            eprintln!("error: {}: {error}", spec.design);
            ExitCode::from(1)
        })?;
    // the sized OTA must reach V1's peak at every corner
    let v1_peak = ratios::v1_peak(&design.capacitors(), spec.full_scale_v).unwrap_or(f64::INFINITY);
    if let Some(short) = evaluation
        .corners
        .iter()
        .find(|figures| figures.largest_swing < v1_peak)
    {
        eprintln!(
            "error: {}: V1 peaks at ±{v1_peak:.3} V for each half at {:.0} mVpp, and the sized OTA holds its gain only to ±{:.3} V at {}",
            spec.design,
            spec.full_scale_v * 1000.0,
            short.largest_swing,
            short.point.corner.name
        );
        return Err(ExitCode::from(1));
    }

    // the search picks the first stage's current among the options
    let requirements = evaluation.requirements;
    let failed = |error: &dyn std::fmt::Display| {
        eprintln!("error: {}: {error}", spec.design);
        ExitCode::from(1)
    };
    let ota = cells::ota(&evaluation.sizes).map_err(|error| failed(&error))?;
    let cmfb_view = cells::cmfb(cmfb, params).map_err(|error| failed(&error))?;
    let (Some(ota), Some(cmfb_layout)) = (&ota.layout, &cmfb_view.layout) else {
        return Err(failed(&"the ota or the cmfb has no layout to estimate its wiring from"));
    };
    let parasitics = Parasitics::from_cells(&spec.unit, ota, cmfb_layout).map_err(|error| failed(&error))?;
    let networks = |spread| predictions::networks(&design, &evaluation.sizes, cmfb, &parasitics, spread);
    let predictions =
        predictions::predict(&library, &evaluation, networks, requirements.vcm).map_err(|error| failed(&error))?;
    let block = block::predict(&spec, &design, &evaluation, switches.phase_s).map_err(|error| failed(&error))?;
    Ok(Sized {
        spec,
        design,
        switches,
        corners,
        loads,
        requirements,
        evaluation,
        parasitics,
        predictions,
        block,
        v1_peak,
        library,
    })
}

fn size_command(path: &Path, lut: &Path, limits: Option<&Path>, out: &Path) -> ExitCode {
    let sized = match size_design(path, lut, limits, &cells::CellParams::default()) {
        Ok(sized) => sized,
        Err(code) => return code,
    };
    let written = [
        views::View {
            path: PathBuf::from(&sized.spec.design).join("ota.toml"),
            bytes: sizing::report_toml(&sized.spec, &sized.evaluation, &sized.loads, &sized.requirements).into_bytes(),
        },
        sized.predictions_view(),
        switches_view(&sized.spec, &sized.switches),
    ];
    if let Err(error) = views::write(out, &written) {
        eprintln!("error: writing into {}: {error}", out.display());
        return ExitCode::from(1);
    }
    print!("{}", sizing::table(&sized.evaluation));
    if let Some(least) = sized
        .evaluation
        .corners
        .iter()
        .min_by(|a, b| a.largest_swing.total_cmp(&b.largest_swing))
    {
        println!(
            "V1 peaks at ±{:.3} V for each half at {:.0} mVpp, and the OTA holds its gain to ±{:.3} V or more at every corner (least at {})",
            sized.v1_peak,
            sized.spec.full_scale_v * 1000.0,
            least.largest_swing,
            least.point.corner.name
        );
    }
    println!();
    print!("{}", predictions::table(&sized.predictions));
    println!();
    print!("{}", block::block_table(&sized.block));
    println!();
    print!("{}", sized.switches.table());
    for view in &written {
        println!("{}", out.join(&view.path).display());
    }
    ExitCode::SUCCESS
}
