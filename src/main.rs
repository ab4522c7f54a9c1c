use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use kabquadsizer::{cells, views};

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
    }
}
