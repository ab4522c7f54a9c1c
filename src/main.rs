use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use kabquadsizer::ratios::{self, SearchError};
use kabquadsizer::{cells, gmid, spec, views};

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
    },
    /// Size the capacitors of a specification in whole units and write <design>/ratios.toml
    Ratios {
        /// Specification file, such as designs/bp1k.toml
        spec: PathBuf,
        /// Folder that receives <design>/ratios.toml
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Sweep nfet_01v8 and pfet_01v8 in ngspice at every corner and write their gm/ID tables
    Lut {
        /// Limits file whose [[corner]] tables give the corners
        #[arg(long, default_value = "signoff/biquad.limits.toml")]
        limits: PathBuf,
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
        Command::Build { out, set } => {
            let mut params = cells::CellParams::default();
            for assignment in &set {
                if let Err(error) = params.set(assignment) {
                    eprintln!("error: {error}");
                    return ExitCode::from(2);
                }
            }
            let drawn = match cells::all(&params) {
                Ok(drawn) => drawn,
                Err(error) => {
                    eprintln!("error: {error}");
                    return ExitCode::from(2);
                }
            };
            let rendered = match views::render(&drawn) {
                Ok(rendered) => rendered,
                Err(error) => {
                    eprintln!("error: {error}");
                    return ExitCode::from(1);
                }
            };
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
        Command::Lut {
            limits,
            out,
            jobs,
            ngspice,
        } => lut_command(&limits, &out, jobs, &ngspice),
    }
}

fn lut_command(limits: &Path, out: &Path, jobs: Option<usize>, ngspice: &Path) -> ExitCode {
    let jobs = match jobs {
        Some(0) => {
            eprintln!("error: --jobs 0: at least one ngspice process must run");
            return ExitCode::from(2);
        }
        Some(jobs) => jobs,
        None => std::thread::available_parallelism().map_or(1, |count| count.get()),
    };
    let corners = match gmid::read_corners(limits) {
        Ok(corners) => corners,
        Err(error) => {
            eprintln!("error: {error}");
            return ExitCode::from(2);
        }
    };
    let written = gmid::Kit::from_env().and_then(|kit| gmid::sweep_all(&corners, &kit, out, jobs, ngspice));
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
    let design = match ratios::search(&spec) {
        Ok(design) => design,
        Err(SearchError::NoDesign { closest }) => {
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
            eprintln!(
                "error: {}: no whole-unit design of at most {} units meets f0 and Q within {} % and the gain within {} dB{closest}",
                spec.design,
                ratios::MAX_TOTAL_UNITS,
                100.0 * ratios::F0_TOLERANCE,
                ratios::GAIN_TOLERANCE_DB
            );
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
