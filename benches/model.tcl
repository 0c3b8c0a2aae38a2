# Model SNDR and cancellation gain from the block decks of one corner and mismatch sample
source [file join [file dirname [info script]] offset.tcl]
source [file join [file dirname [info script]] .. scripts model.tcl]

namespace eval model_bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # C1 and C2 are four units and Cf eight, so Cf is twice the drawn C2 at every corner.
    variable cf_units 2.0

    # The VG carries its route and the OTA input through Cos. 0.5 pF brings the input
    # transfer's feedback factor to 0.48, the figure the loop bench's copy is built for.
    variable cvg 0.5e-12

    # non-overlap gap plus the late phase's delay, lost from every 25 ns phase
    variable phase_ns 25.0
    variable gap_ns 2.0
}

# block decks at this corner and sample; which is a list of frontend threshold loop comparator noise
proc model_bench::block_figures {folder which} {
    variable root
    offset::write_spiceinit $folder
    set decks [dict create \
        frontend   {dac.sp "areto model: sampler, DAC and integrator, first pair" {".options reltol=1e-3"}} \
        threshold  {offset_comparator.sp "areto model: comparator threshold" {}} \
        loop       {loop.sp "areto model: integrator loop" {}} \
        comparator {comparator.sp "areto model: comparator noise" {}} \
        noise      {integrator_noise.sp "areto model: integrator noise" {}}]
    set names [dict create \
        frontend   {alpha_pct first_step_error_pct residue_offset_mv vg_offset_mv
                    cb1_p_ff cb1_n_ff cb2_p_ff cb2_n_ff c_drawn_ff} \
        threshold  {comparator_threshold_mv} \
        loop       {transfer_gain_db transfer_unity_mhz} \
        comparator {noise_uv} \
        noise      {hold_noise_uv dump_vg_noise_uv storage_noise_uv}]

    set figures [dict create]
    foreach block $which {
        lassign [dict get $decks $block] body title options

        # The comparator deck strobes about the sample's own threshold, which would otherwise
        # stop every decision of a sample with an offset.
        set params {}
        if {$block eq "comparator" && [dict exists $figures comparator_threshold_mv]} {
            set params [list vos [expr {[dict get $figures comparator_threshold_mv] / 1e3}]]
        }
        offset::write_deck [file join $folder $block.sp] $title [file join $root benches $body] \
            $options $params
        set log [offset::simulate $folder $block.sp]
        foreach name [dict get $names $block] {
            dict set figures $name [offset::figure $log $name]
        }
    }
    return $figures
}

# model parameters from the block figures
# The first DAC step against the sampled input, which sets the converter's gain, is carried as the
# ratio Cs/Cf. The bottom nodes take the share's mismatch and parasitics.
proc model_bench::parameters {figures with_noise} {
    variable cf_units
    variable cvg
    variable phase_ns
    variable gap_ns

    set c [expr {[dict get $figures c_drawn_ff] * 1e-15}]
    set cf [expr {$cf_units * $c}]
    set dac_gain [expr {1.0 + [dict get $figures first_step_error_pct] / 100.0}]
    set cs [expr {$cf / $dac_gain}]
    set cb1 [expr {([dict get $figures cb1_p_ff] + [dict get $figures cb1_n_ff]) / 2.0 * 1e-15}]
    set cb2 [expr {([dict get $figures cb2_p_ff] + [dict get $figures cb2_n_ff]) / 2.0 * 1e-15}]
    if {$cb1 < 0 || $cb2 < 0} {
        error "negative bottom-node capacitance: cb1 $cb1, cb2 $cb2"
    }

    # OTA gain from the loop gain of the input transfer, divided by its feedback factor
    set beta [expr {$cf / ($cf + $cs + $cvg)}]
    set gain_db [expr {[dict get $figures transfer_gain_db] - 20.0 * log10($beta)}]
    set tau_ns [expr {1e3 / (2.0 * acos(-1) * [dict get $figures transfer_unity_mhz])}]

    # The residue after a zero input is Cs/Cf times the input offset plus the VG's offset. Only
    # the VG's part rides on every later transfer; the rest is the charge that the sampler and
    # the reset left once.
    set vg_offset [expr {[dict get $figures vg_offset_mv] / 1e3}]
    set input_offset [expr {[dict get $figures residue_offset_mv] / 1e3 * $dac_gain - $vg_offset}]

    set params [dict create \
        temp_k [expr {$::env(SIGNOFF_TEMP) + 273.15}] \
        vref_v [expr {$::env(SIGNOFF_VREFP) - $::env(SIGNOFF_VREFN)}] \
        cs $cs cf $cf c1 $c c2 $c cb1 $cb1 cb2 $cb2 cvg $cvg \
        ota_gain_db $gain_db ota_tau_ns $tau_ns \
        ota_offset_v $vg_offset input_offset_v $input_offset \
        comparator_offset_v [expr {-[dict get $figures comparator_threshold_mv] / 1e3}] \
        phase_ns $phase_ns gap_ns $gap_ns]

    # Noise figures are estimates from .noise of the blocks, since devices are silent in a
    # transient. The OTA noise at each strobe is the integrator output's in hold. When C2 leaves
    # the VG it freezes C2 times the VG noise of the dump connection, and the model spreads the
    # total of its ten transfers over them. The noise across the storage capacitors moves the VG
    # for a whole conversion.
    if {$with_noise} {
        set transfers 10
        dict set params ota_noise_v [expr {[dict get $figures hold_noise_uv] * 1e-6}]
        dict set params ota_frozen_noise_v [expr {sqrt($transfers) * $c / $cf \
            * [dict get $figures dump_vg_noise_uv] * 1e-6}]
        dict set params storage_noise_v [expr {[dict get $figures storage_noise_uv] * 1e-6}]
        dict set params comparator_noise_v [expr {[dict get $figures noise_uv] * 1e-6}]
        dict set params noise 1
    } else {
        dict set params noise 0
    }
    return $params
}

# parameter file and compiled model in a run folder, as {vvp params_file options}
proc model_bench::compiled {folder params} {
    set params_file [model::write_params [file join $folder model.params] $params]
    set options [model::options [list -folder [file join $folder model]]]
    return [list [model::compile [dict get $options folder]] $params_file $options]
}

proc model_bench::main {} {
    set folder $::env(SIGNOFF_DIR)
    set figures [block_figures $folder {frontend threshold loop comparator noise}]
    set params [parameters $figures 1]
    lassign [compiled $folder $params] vvp params_file options
    set sndr [model::sine_sndr_db $vvp $params_file $options]
    lassign [model::cancel $vvp $params_file $options] sequence reference gain

    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : "none"}]
    puts "model at $::env(SIGNOFF_CORNER), mismatch seed $seed, parameters from this run's block decks\
        ([llength [dict keys $figures]] figures); noise terms are estimates from .noise"
    dict for {name value} $params {
        puts [format "  %-22s %s" $name $value]
    }
    puts [format "sequence at alpha 1 %%: %.3f dB, reference: %.3f dB" $sequence $reference]
    puts [format "sndr_db = %.3f" $sndr]
    puts [format "cancel_gain_db = %.3f" $gain]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch model_bench::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
