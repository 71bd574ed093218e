use std::path::PathBuf;
use std::process::ExitCode;

use mirror_sizer::layout::{array, cells, gds};
use mirror_sizer::netlist;
use mirror_sizer::sizing::Sizing;

const USAGE: &str = "usage: diode-mirror-sizer gds|netlist mirror_array|switching_quad OUTPUT";

fn run(arguments: &[String]) -> Result<(), String> {
    let [view, cell, output] = arguments else {
        return Err(USAGE.into());
    };
    let sizing = Sizing::first_pass();
    let output = PathBuf::from(output);
    let (spec, text) = match cell.as_str() {
        "mirror_array" => (cells::mirror(&sizing), netlist::mirror_array(&sizing)),
        "switching_quad" => (cells::quad(&sizing), netlist::switching_quad(&sizing)),
        _ => return Err(format!("no cell {cell}\n{USAGE}")),
    };
    match view.as_str() {
        "gds" => {
            let drawn = array::draw(&spec.map_err(|error| error.to_string())?)?;
            gds::write(&drawn, &output)
        }
        "netlist" => {
            let text = text.map_err(|error| error.to_string())?;
            std::fs::write(&output, text).map_err(|error| format!("writing {}: {error}", output.display()))
        }
        _ => Err(USAGE.into()),
    }
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match run(&arguments) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("diode-mirror-sizer: {error}");
            ExitCode::FAILURE
        }
    }
}
